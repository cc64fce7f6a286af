# Latch-up tie distances of the kit's design rules (LU.a, LU.b), judged on
# every part of a diffusion: a part of an N+Activ region outside NWell that
# lies more than 20 um from a substrate tie is a marker, and so is a part of
# a P+Activ region inside NWell more than 20 um from a well tie. The kit's
# own LU.b passes a diffusion region whole when any part of it is in reach.
#   klayout -b -r layout/latchup.drc -rd input=CELL.gds -rd topcell=CELL
# prints "LU.a N" and "LU.b N", the number of markers of each rule.

source($input, $topcell)
deep

# Layers of the kit's layer map
activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 0)
nwell = input(31, 0)

reach = 20.um

n_diffusion = activ - psd - nsd_block
p_diffusion = activ & psd
substrate_tie = p_diffusion - nwell
well_tie = n_diffusion & nwell

lu_a = (p_diffusion & nwell) - well_tie.sized(reach)
lu_b = (n_diffusion - nwell) - substrate_tie.sized(reach)

puts "LU.a #{lu_a.merged.count}"
puts "LU.b #{lu_b.merged.count}"
