Design failures
===============

Each note gives what failed, its cause and the fix. They are kept so that the
same slip is caught sooner next time.

Search logic hung the channel run
---------------------------------

One of three channel runs at typical stopped using CPU after about seven
minutes and never finished. All three threads of ngspice waited on condition
variables: the main thread in the Icarus bridge's step, and the Icarus thread
in its advance callback. The pthread bridge of ngspice's ``ivlng`` shim waits
on a condition without a predicate, so a spurious or early wake-up loses the
hand-over and both sides wait for ever.

Fix: the channel runs the search logic through Verilator (``vlnggen``), whose
shim is called in the simulator's own thread. A one-vector wrapper
(``parix_sar_cosim``) gives the shim a fixed port order. The search block bench
gives the same code and done time with either simulator (code 36 and
19.25 µs at typical, ``signoff sim signoff/parix_blocks.toml search``).

Calibration run far over its CPU budget
---------------------------------------

The first calibration run with every cell at transistor level took 17,963
steps and over 3 CPU minutes, against 30 s in the plan. The step was capped at
the 5 ns print step, the clock ran from 2.25 µs although the search starts at
22 µs, and each clock edge costs about 40 steps. Half of the time per step went
into the 704 rppd instances, 260 of which were two RC gate filters built from
unit resistors.

Fix: the benches without a carrier cap the step at 50 ns, the bench clock starts
at 20.25 µs, and the two filter resistors are long rppd strips, since they
match nothing. The matched units (R1 and R2, the ladder, the reference string)
stay repeated instances.

Bias block bench read the amplifier current as 12 nA
----------------------------------------------------

The amplifier branch of parix_bias read 0.012 µA instead of about 10 µA. The
bench's stand-in for the amplifier's diode had its drain and source on the
current probe and only its gate on ``iamp``, so the mirror output saw no load.
Fix: the stand-in is a diode (drain and gate on ``iamp``). The current then
reads 10.9 µA at typical.

Offset LSB read a third of its value
------------------------------------

The calibration bench printed an LSB of 0.136 mV, where the DAC gives 0.41 mV.
The last bit's window holds the final code with bit 0 set, which is half an
LSB from the final code with its half unit, but the formula divided by 1.5 LSB.
Fix: divide by (0.5 − bit 0), which also gives the right sign when bit 0 is
kept.

Search bench read the code on the edge of done
----------------------------------------------

The last bit of the code changes on the same clock edge as ``done`` rises, so a
code read at ``done`` was one bit short. Fix: the code is read 125 ns after
``done``. In the same bench ``>`` inside a control section redirected output to
a file instead of comparing; ``gt`` is used instead.

The first landing had no detector schematic
-------------------------------------------

CI stopped at once with ``No rule to make target
'build/xschem/parix_det.spice'``, because the commit listed parix_det among the
cells before its schematic was added. Fix: the schematics of parix_det,
parix_gbias and parix_refs are committed with the Makefile that names them.
