* AVERAGE AFTER THE SEARCH
* The clock keeps running, so the logic's clocked current is in the average.
meas tran done_level find v(done) at=42u
meas tran supply_ua avg i(vsupply) from=42u to=44u
let i_ua = -1e6*supply_ua
let p_mw = 1e-3*i_ua*v(supply)[length(time)-1]
print done_level i_ua p_mw
