Parix bias core loop gain, opened between the loop amplifier and the mirror gates

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CORE WITH ITS LOOP OPENED
xdut vdd vss iamp igb idac iref iptat loop_return loop_in parix_bias
vinj loop_in loop_return dc 0 ac 0
iinj 0 loop_in dc 0 ac 0

* RECEIVING DIODES
* As in the bias bench, each output drives the diode of the block it feeds.
vmamp vdd damp 0
vmgb vdd dgb 0
vmdac vdd ddac 0
vmref vdd dref 0
vmpt dpt vss 0
xlamp iamp iamp damp damp sg13_lv_pmos w=40u l=4u ng=4
xlgb igb igb dgb dgb sg13_lv_pmos w=8u l=4u
xldac idac idac ddac ddac sg13_lv_pmos w=24u l=16u
xlref1 iref iref dref dref sg13_lv_pmos w=8u l=4u
xlref2 iref iref dref dref sg13_lv_pmos w=8u l=4u
xlpt iptat iptat dpt vss sg13_lv_nmos w=4u l=8u

* LIVE STATE
* The core also balances at zero current, where the operating point search
* can land at ss and -40 C. These seeds are those of the channel benches.
.nodeset v(xdut.ng)=0.38
.nodeset v(xdut.nd)=0.48
.nodeset v(xdut.a)=0.77
.nodeset v(xdut.b)=0.77
.nodeset v(xdut.e2)=0.72
.nodeset v(xdut.tail)=0.42

.control
set num_threads=1

* A dead core reads no current, and then the loop gain is not printed.
op
let idac_ua = 1e6*i(vmdac)
let igb_ua = 1e6*i(vmgb)
print idac_ua igb_ua
if idac_ua gt 2.5
  .include ../measure/loop_gain.inc
else
  echo "Error: the bias core is not at its live operating point"
end
.endc
.end
