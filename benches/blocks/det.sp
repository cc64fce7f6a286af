probe header
v1 a 0 {vdd}
xm1 a a 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
print -i(v1)*1e6
let x = -i(v1)*1e6
echo "rch_kohm = $&x"
.endc
.end
