* OPERATING POINT ERROR
* The includer gives the settled operating point as iamp_ua, igb_ua, idac_ua,
* iref_leg_ua, vov_mv, ret_mv and vcmp_v. Design values are 10 uA for iamp,
* 5 uA for igb, idac and the iref leg, 200 mV of overdrive, 20 mV on ret and
* 0.7 V on vcmp, so a dead or half-started loop shows here. Every entry starts
* at 100 %, so one whose vector is missing reads as a dead loop as well as
* voiding the run.
let errors = unitvec(7)
let errors[0] = abs(iamp_ua/10 - 1)
let errors[1] = abs(igb_ua/5 - 1)
let errors[2] = abs(idac_ua/5 - 1)
let errors[3] = abs(iref_leg_ua/5 - 1)
let errors[4] = abs(vov_mv/200 - 1)
let errors[5] = abs(ret_mv/20 - 1)
let errors[6] = abs(vcmp_v/0.7 - 1)
let op_err_pct = 100*vecmax(errors)
print op_err_pct
