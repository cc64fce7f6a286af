Pixel spread record
===================

A pixel's response is Ua^2/(4 Vov), so it spreads as the gate overdrive
does. The overdrive is the replica's threshold plus the ladder's drop at
``igb`` less the detector's own threshold, so every mismatch in the
replica, the detector, the ladder, the mirrors that carry ``igb`` and the
sink of ``iptat`` reaches it. This record splits the spread by giving every
device outside one group ``mm_ok=0`` in copies of the netlists under
build/spread, and running the same fixed seeds.

Written by ``make spread-split`` (scripts/spread_split.tcl) on 2026-12-24 at
commit 97a7f74, at the typical corner over seeds 1 to 20, from
``signoff sim build/spread/GROUP/parix.toml front --corner typical --samples
20`` (rect_uv, the rectified drain level at -30 dBm available) and
``signoff sim build/spread/GROUP/parix_blocks.toml gbias --corner typical
--samples 20`` (vov_mv, the code 4 overdrive). The copies are of the
schematic netlists, with parix_amp, parix_fb and parix_dac extracted.

Note that a device with ``mm_ok=0`` takes no draw, so the devices after it in
the netlist take other draws than in the run with every group on. Only the
distributions compare between rows, not one seed with another.

.. list-table:: Groups
   :header-rows: 1

   * - Group
     - Devices
   * - detector
     - XMD of parix_det and the four replica units XMR of parix_gbias
   * - igb
     - the devices of parix_bias that make ``igb`` and ``iptat``: the
       core, its loop amplifier, the pg mirrors, the PTAT share and the
       cascoded NMOS mirror (parts below)
   * - gate
     - the mirrors, sink, ladder and code switches of parix_gbias (parts below)
   * - rest
     - every other device of parix_bias and parix_gbias (start-up,
       constant-gm branch, idac and iref outputs, filters, fast start), the
       detector's cmim, parix_refs and parix_cmp
   * - drawn
     - none of the above, so only parix_amp, parix_fb and parix_dac

The drawn cells are extracted by signoff, so their devices cannot take
``mm_ok=0`` and carry their mismatch in every row. They do not set the
drain's DC level, which the unbiased detector takes from ``ret`` through the
antenna, and the row with no group on measures what they add. The two
logic gates of parix_cmp are kit cells and keep their mismatch too.

.. list-table:: Split at code 4, typical, seeds 1 to 20
   :header-rows: 1

   * - Mismatch on
     - Overdrive sigma (mV)
     - rect_uv mean (uV)
     - Sigma/mean
     - Lowest (uV)
     - Highest (uV)
   * - all
     - 17.6
     - 1382
     - 13.4%
     - 988
     - 1696
   * - detector
     - 12.2
     - 1372
     - 5.1%
     - 1251
     - 1488
   * - igb
     - 14.7
     - 1376
     - 10.5%
     - 1032
     - 1635
   * - gate
     - 1.4
     - 1348
     - 0.5%
     - 1334
     - 1361
   * - rest
     - 0.0
     - 1349
     - 0.0%
     - 1349
     - 1350
   * - drawn
     - 0.0
     - 1349
     - 0.0%
     - 1349
     - 1350

The four groups alone add in quadrature to 19.1 mV of overdrive and 11.7% of
response, against 17.6 mV and 13.4% with every group on. The nominal
rectified level is 1349 uV (``signoff sim signoff/parix.toml front --corner
typical --samples 0``).

The parts of the groups were run alone on the gate bias bench only.

.. list-table:: Parts at code 4, gate bias bench, typical, seeds 1 to 20
   :header-rows: 1

   * - Part
     - Group
     - Devices
     - Overdrive sigma (mV)
   * - detector_device
     - detector
     - parix_det: XMD
     - 9.5
   * - replica
     - detector
     - parix_gbias: XMR
     - 4.2
   * - bipolar
     - igb
     - parix_bias: XQ1, XQ2, XQ3
     - 17.6
   * - core
     - igb
     - parix_bias: XMPA, XMPB, XRA, XRB, XR1, XR1H
     - 4.2
   * - loop
     - igb
     - parix_bias: XMO1, XMO2, XMO3, XMO4, XMOT, XMND, XMPN, XCP
     - 7.9
   * - flat_mirror
     - igb
     - parix_bias: XMPLF
     - 1.1
   * - ptat_mirror
     - igb
     - parix_bias: XMPSD, XMPP, XMPPS
     - 0.8
   * - nmos_mirror
     - igb
     - parix_bias: XMNLD, XMNLDC, XMNGB, XMNGBC
     - 1.2
   * - gate_mirror
     - gate
     - parix_gbias: XMPD, XMPL
     - 1.2
   * - sink
     - gate
     - parix_gbias: XMPTD, XMPTS
     - 0.3
   * - ladder
     - gate
     - parix_gbias: XRL0, XRL1, XRL2, XRL3, XRL4, XRL5, XRL6, XRL7, XRO, XROH
     - 0.3
   * - switches
     - gate
     - parix_gbias: XMIP0, XMIP1, XMIP2, XMIN0, XMIN1, XMIN2, XMS*
     - 0.0

Levers
------

Every figure below is from the typical corner on the schematic netlists,
with parix_amp, parix_fb and parix_dac extracted. The overdrive sigma is
from ``signoff sim CONFIG gbias --corner typical --samples N`` and the
response spread from ``signoff sim CONFIG front --corner typical --samples
20`` (front_spread). A trial copy is a copy of the netlists under build/ with
the devices changed, and its configuration points ``schematic`` at it.

A seed's draw moves whenever devices are added ahead of it, so 20 seeds of
one design carry about 16% of sampling error on a sigma and a lever can look
better or worse by luck alone. Each lever is therefore also run on the gate
bias bench over seeds 1 to 99, which takes about a minute. The split shows
that the terms in parix_bias are not the MOS mirrors but the bipolar core and
the loop amplifier, so the levers went there first. A 3% response needs about
6.5 mV of overdrive sigma.

.. list-table:: Levers at code 4, typical
   :header-rows: 1

   * - Attempt
     - Devices changed
     - Sum of W*L
     - Overdrive sigma, 20 / 99 seeds (mV)
     - front_spread
     - Outcome
   * - As built
     - none
     -
     - 17.6 / 21.1
     - 13.4%
     - split above
   * - 1
     - loop pair XMO1, XMO2 4/2 to 8/4, load XMO3, XMO4 1.5/2 to 3/4
     - 22 to 88 um2
     - 17.3 / not run
     - not run
     - bias_loop_phase_margin 43.6° at fast, so the load went back to
       1.5/2 (Design failures)
   * - 2
     - attempt 1, and XQ3 as eight units on ``e2`` instead of one on ``a``
     - emitter 0.12 to 0.92 um2
     - 9.4 / 15.2
     - not run
     - kept, with the load at 1.5/2
   * - 3
     - attempt 2, and two units of XQ1, sixteen of XQ2 and sixteen of XQ3
     - emitter 1.15 to 3.92 um2 in all
     - 14.9 / 14.3
     - not run
     - nominal overdrive 192.7 mV, 0.7 mV inside gbias_overdrive, for about
       1 mV of sigma, so not kept
   * - Chosen
     - XMO1, XMO2 8/4, XQ3[7:0] on ``e2``
     - MOS 16 to 64 um2, emitter 0.12 to 0.92 um2
     - 9.2 / 15.4
     - 9.1%
     - met every block row, startup, drift and noise (below)
   * - Estimate
     - chosen, and XMD and the four XMR units at 4/0.52 in a trial copy
     - 0.65 to 10.4 um2
     - 5.6 / 9.8
     - 6.8%
     - the detector and replica are not changed on this branch

The bipolar core dominated because the kit draws the area of each npn13G2
instance apart, with a sigma of 10% whatever its size. XQ3 copied the current
of the single unit XQ1 through its base on ``a``, so the area error of XQ1
reached the PTAT share of ``igb`` twice, once through delta-VBE and once
through the copy. Eight units on ``e2`` copy the eight units of XQ2 at the
same current, so XQ1 only enters through delta-VBE and the copy itself
averages eight draws. The input pair of the loop amplifier sets the offset
between ``a`` and ``b``, which adds to delta-VBE, so four times its area
halves that term. Neither change alters a current ratio, and the nominal
overdrive moves from 195.3 to 195.9 mV.

The pg mirrors were also tried at four times their area and the same W/L
(XMPA, XMPB, XMPN 24/4, XMPLF 16.06/4) in a trial copy. ``igb`` rose from
5.16 to 5.93 uA at typical (``signoff sim CONFIG bias --corner typical``)
and the overdrive to 238.6 mV, since the copy into XMPLF does not hold its
ratio at the longer length. XMPLF gives 1.1 mV of overdrive alone, and XMPA
and XMPB with the core's resistors 4.2 mV (parts table), so these mirrors are
left for a change that keeps the copy's ratio.

.. list-table:: Chosen design against the design as built, typical unless named
   :header-rows: 1

   * - Figure
     - As built
     - Chosen
   * - rect_uv, nominal (front)
     - 1349 uV
     - 1344 uV
   * - noise_100k at slow (noise)
     - 23.38 nV/rtHz
     - 23.16 nV/rtHz
   * - thz_responsivity (thz)
     - 124.04 kV/W
     - 124.04 kV/W
   * - front_spread over seeds 1 to 20
     - 13.4%
     - 9.1%

The goal of 3% is not met. With the chosen design, 15.4 mV of the overdrive
over 99 seeds is left, about 12 mV of it from the detector and its replica.
The detector and replica at 4/0.52 bring it to 9.8 mV and the response
spread to 6.8%, with the nominal level falling to 1042 uV
(``signoff sim CONFIG front --corner typical --samples 0`` on the trial
copy). The remaining terms after that are the single XQ1 unit through
delta-VBE and the rest of the loop amplifier. More units of XQ1 and XQ2
lower the current density and so VBE, which moves the flat share of ``igb``
and the overdrive's nominal, so that lever needs the ladder law to be set
again with it.

One sample of the 99 did not reach an operating point in the design as built
(seed 29, first operating point, "timestep too small"), and one in the copy
of attempt 2 (seed 46, code 0). Those sigmas are over the samples that ran.
The chosen design ran all 99.

With the flatness design
------------------------

The flatness work (Flatness margin, "Chosen design") made the detector and
the four replica units 2/0.26 µm, four times the area of 1/0.13 µm at the
same W/L, and took a smaller PTAT share. Merged with the chosen levers above,
the 20 seeds read front_spread 5.97% (rect_uv 1031 to 1314 µV, sigma
70.1 µV, ``signoff sim signoff/parix.toml front --corner typical --samples
20``, merged schematics), against 9.1% with the levers alone and 13.4% as
built. The overdrive sigma over seeds 1 to 99 on the gate bias bench is
10.4 mV.

The same 99 seeds were split again by part on the merged design, on copies
that give ``mm_ok=0`` to every device outside the part named, with
``signoff sim COPY gbias --corner typical --samples 99``:

.. list-table:: Parts of the merged design at code 4, gate bias bench, typical, seeds 1 to 99
   :header-rows: 1

   * - Part
     - Devices
     - Overdrive sigma (mV)
   * - bipolar
     - parix_bias: XQ1, XQ2, XQ3
     - 7.86
   * - detector_device
     - parix_det: XMD
     - 5.18
   * - loop
     - parix_bias: XMO1 to XMO4, XMOT, XMND, XMPN
     - 3.78
   * - core
     - parix_bias: XMPA, XMPB, XRA, XRB, XR1, XR1H
     - 2.77
   * - replica
     - parix_gbias: XMR
     - 2.21
   * - mirrors
     - parix_bias: XMPLF, XMPSD, XMPP, XMPPS, XMNLD, XMNLDC, XMNGB, XMNGBC
     - 1.95
   * - gate
     - parix_gbias: XMPD, XMPL, XMPTD, XMPTS and the ladder
     - 1.49

They add in quadrature to 11.0 mV, against 10.4 mV with all on. The single
XQ1 unit is now the largest term, through delta-VBE. A trial copy with XQ1
as four units and XQ2 and XQ3 as 32 units each (same 1:8 ratio) read
8.74 mV over the 99 seeds, but moved the nominal overdrive from 197.6 to
189.9 mV at typical, under the gbias_overdrive floor, because the lower VBE
shifts the flat share. It would need the ladder's offset units set again,
and it leaves the detector's own 5.2 mV, which alone is about 2.3% of the
response. We did not take it in this round.

The 3% goal therefore stays open with its best figure, 5.97% over seeds 1 to
20. The detector's area is tied to its length by the flatness law (a longer
replica spreads the overdrive over process), so the next levers are the
bipolar core's unit count with the ladder set again, and a replica whose
drain sits near the detector's zero VDS.
