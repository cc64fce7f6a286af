# Parix

Parix is one pixel channel of a terahertz line-scan sensor on IHP SG13G2. An
unbiased sg13_lv NMOS rectifies the antenna signal fed into its source, and a
calibrated readout with a gain of 100 (40 dB) amplifies the rectified drain
voltage. The gate sits at a coded overdrive above a replica threshold, so the
responsivity, which goes as Ua²/(4(VG−Vth)), holds over process and
temperature without a per-pixel gain table. At start-up a successive-
approximation search trims the readout offset through a 6-bit current DAC and a
StrongARM comparator.

Every analog block is a transistor-level xschem schematic on the kit's
devices, and the channel above them is plain SPICE with the search logic
cosimulated in ngspice.

## Block diagram

```
            ret (about 20 mV, RF ground)                  vdd
             |                                             |
  antenna ---+--[92 ohm bench source]--> rf         parix_bias --> currents to every block
                                         |
                        vg --gate--[parix_det]--drain--+------------> inp
                        |     (cmim to vss)    (cmim)                parix_amp --+--> out (1 pF)
  ov[2:0] -->[parix_gbias]                                  inn <--+             |
             (replica, rppd ladder)                                |             |
                                            iout -->--[parix_dac]->+--[parix_fb R2]
                                                   t[5:0], half    +--[parix_fb R1]--vss
                                                         ^
   clk, rst_n, cal -->[parix_sar]--strobe-->[parix_cmp]<-- out, vcmp
                 done (= half) <--decision--     ^
                                             [parix_refs] --> vcmp, ret
```

| Cell | View | Ports |
|---|---|---|
| parix_det | xschem/parix_det.sch | rf vg out vss |
| parix_gbias | xschem/parix_gbias.sch | vdd vss ib ret ov0 ov1 ov2 vg |
| parix_bias | xschem/parix_bias.sch | vdd vss iamp igb idac iref |
| parix_refs | xschem/parix_refs.sch | vdd vss iref ret vcmp |
| parix_amp | xschem/parix_amp.sch | vdd vss ib inp inn out |
| parix_fb | xschem/parix_fb.sch | out inn vss |
| parix_dac | xschem/parix_dac.sch | vdd vss ib t0 t1 t2 t3 t4 t5 half iout |
| parix_cmp | xschem/parix_cmp.sch | vdd vss clk inp inn q |
| parix_afe | spice/parix_channel.sp | the eight cells above with their wire loads |
| parix_channel | spice/parix_channel.sp | vdd vss rf ret out ov0 ov1 ov2 clk rst_n cal done |
| parix_sar | rtl/parix_sar.sv | clk rst_n cal cmp strobe t[5:0] done |

## Results

@@RESULTS@@

## Build and check

```
make          # netlists, search logic, then the channel bench at typical
make check    # own tests, signoff run on each configuration in signoff/, then the pending list
```

`make` builds the xschem netlists into build/xschem, compiles the search logic
for Icarus and for the Verilator cosimulation, and prints the channel's
responsivity at typical. `.ci/run` installs what the build uses and calls
`make check`.

## Sign-off

The project needs the `signoff` command, which judges every bench against the
locked limits in signoff/parix.limits.toml (a copy of the specification's
limits) and the project's own block rows in signoff/parix_blocks.toml. Only a
last line of SIGNOFF PASS is signed off. A run ends SIGNOFF OPEN while items of
signoff/pending are still failing, and that list gives the reason for each.

In a configuration of kind models, signoff judges a row simulated on a
schematic as met, with a note. No block is drawn yet, so every row above is
still on schematic netlists, including noise, bandwidth and phase margin,
which the specification judges on the extracted netlist.

## Run times

@@TIMES@@

## Tools

The search logic runs in the channel through Verilator (`vlnggen` of ngspice)
rather than Icarus. The Icarus bridge of ngspice hung one channel run in three
(doc/failures.rst). `make` compiles the logic with Icarus as well, for the reset test that is still to come.
