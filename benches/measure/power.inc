* AVERAGE AFTER THE SEARCH
* The includer gives the start of the window, after done, in tread and the end
* of the run in tstop, a whole number of clock periods later. The clock keeps
* running, so the logic's clocked current is in the average.
meas tran done_level find v(done) at=$&tread
meas tran supply_ua avg i(vsupply) from=$&tread to=$&tstop
let i_ua = -1e6*supply_ua
let p_mw = 1e-3*i_ua*v(supply)[length(time)-1]
print done_level i_ua p_mw
