* RESPONSIVITY OF A KEYED CARRIER
* Each window is the settled end of a half period. The off windows are weighted 1:2:1
* so that their centre falls on the on windows' centre, and a linear drift cancels.
.meas tran out_off1 avg v(out) from={tkey+khalf-tavg} to={tkey+khalf}
.meas tran out_on1 avg v(out) from={tkey+2*khalf-tavg} to={tkey+2*khalf}
.meas tran out_off2 avg v(out) from={tkey+3*khalf-tavg} to={tkey+3*khalf}
.meas tran out_on2 avg v(out) from={tkey+4*khalf-tavg} to={tkey+4*khalf}
.meas tran out_off3 avg v(out) from={tkey+5*khalf-tavg} to={tkey+5*khalf}
.meas tran resp_kvw param='((out_off1+2*out_off2+out_off3)/4-(out_on1+out_on2)/2)/pavail/1000'
