* RESPONSIVITY OF A KEYED CARRIER
* Each window is the settled end of a half period. The on window's centre is
* midway between the two off windows, so a linear drift cancels.
.meas tran out_off1 avg v(out) from={tkey+khalf-tavg} to={tkey+khalf}
.meas tran out_on avg v(out) from={tkey+2*khalf-tavg} to={tkey+2*khalf}
.meas tran out_off2 avg v(out) from={tkey+3*khalf-tavg} to={tkey+3*khalf}
.meas tran resp_kvw param='((out_off1+out_off2)/2-out_on)/pavail/1000'
