Parix feedback divider ratio

* out is held at the amplifier's rest point, and inn is left open as the
* amplifier's gate leaves it
vout out vss 0.7
vss vss 0 0

xdut out inn vss parix_fb

.control
set num_threads=1
op
let gain = v(out)/v(inn)
print gain
.endc

.end
