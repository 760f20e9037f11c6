===================================================
Post-amplifier: chain, level, driver, bias and sizing
===================================================

``tarps_postamp`` is the limiting post-amplifier that follows the TIA. It takes the TIA's single-ended ``out`` on ``in``, compares it with ``ref``, the mean of ``in``, and drives ``outp`` and ``outn`` as an open-drain current-steering pair into 50 ohm to vdd on each side. The chain is a native differential pair, five nfet_01v8_lvt pairs with res_xhigh_po loads, a pre-driver and the output pair. A swing loop sets the output pair's tail so that the outputs' mean sits a fixed fraction of vdd below vdd, and a constant-gm reference biases every other tail, so that gm R of each stage, and with it the gain, holds over the corners. ``ref`` follows ``in`` through a 500 kohm resistor into a gate of about 4 pF, which sets the lower corner. The block exists as an xschem schematic of two sheets whose sizes all come from ``blocks/postamp/params.toml``, written by the sizing code. It has no layout yet, so signoff judges its rows on the schematic.

Ports
=====

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - in
     - input
     - the TIA's ``out``; 0.6 V to 1.1 V DC, through about 150 ohm
   * - outp, outn
     - output
     - open drains of the output pair, each into 50 ohm to vdd and 1 pF in the benches; ``outp`` rises with ``in``
   * - vdd
     - supply
     - 1.35 V to 1.65 V, the chain, the bias and the level
   * - vddo
     - supply
     - the pre-driver's loads and the swing loop; the benches feed it from vdd
   * - vss
     - supply
     - ground and substrate

Sheets
======

The schematic is split as the layout will be. ``tarps_postamp_chain`` holds the signal path from stage 1 to the output pair and the swing loop beside it. ``tarps_postamp_bias`` holds the reference and the level network. The top sheet ``blocks/postamp/postamp.sch`` places them as ``xchain`` and ``xbias``, and they meet at ``ref`` and ``nb``. The symbols come from the sheets' pins (``make sym``), and ``postamp.sym`` names the cell ``tarps_postamp`` for users' benches, as the TIA's does.

.. list-table:: Ports of the sheets, in their order
   :header-rows: 1

   * - cell
     - sheet
     - ports
   * - tarps_postamp_chain
     - ``blocks/postamp/postamp_chain.sch``
     - in, ref, nb (inputs), outp, outn (outputs), vdd, vddo, vss
   * - tarps_postamp_bias
     - ``blocks/postamp/postamp_bias.sch``
     - in (input), ref, nb (outputs), vdd, vss

The chain
=========

.. list-table:: Devices, as written by ``python3 -m blocks.postamp.sizing`` (widths are per finger)
   :header-rows: 1

   * - part
     - devices
     - size
     - load
     - tail
   * - stage 1
     - M1A (gate ``in``), M1B (gate ``ref``), nfet_03v3_nvt
     - 8 x 9 um, L 0.9 um
     - 1.2 kohm, res_xhigh_po 5.73 um
     - MT1, 48 units
   * - stages 2 to 6
     - M2A to M6B, nfet_01v8_lvt
     - 4 x 2.5 um, L 0.15 um
     - 2.5 kohm
     - MT2 to MT6, 16 units each
   * - pre-driver
     - MQA, MQB, nfet_01v8_lvt
     - 6 x 3.4 um, L 0.15 um
     - 960 ohm to vddo
     - MTQ, 40 units
   * - output pair
     - MDA, MDB, nfet_01v8_lvt
     - 12 x 5 um, L 0.15 um
     - 50 ohm to vdd outside the block
     - MTD, 40 x 5 um, L 0.5 um, gate from the swing loop

A unit is one 4 um finger of L 1 um beside the reference's diode MB (4 units), so the tails carry 12, 4 and 10 times the reference current. Every stage is DC-coupled to the next, so each pair's inputs sit one load drop (I R / 2, 0.2 V to 0.3 V) below vdd. Five lvt stages follow stage 1, one fewer than the plan's six, because a prototype run of the chain with six gave 52 dB to 92 dB and about 10.3 mA at the highest-current point (9.62 mA from vdd with vddo fed apart, and about 0.7 mA on vddo). The plan counted six for the gain at the hot, fast points, where five now give 46.9 dB.

At the worst point of each (sizing run of 6ef06ef) stage 1 gives 2.00, each lvt stage 2.21, the pre-driver 2.06 and the output pair 0.89, by hand from the operating point. The bench's gain is 46.97 dB at its worst point, ff_rlow, 1.35 V, 85 C, vcm 0.9 V, against the 40 dB row, and 57.93 dB at its greatest.

Input range
===========

``in`` sits from 0.6 V to 1.1 V. At 0.6 V the native pair's sources fall towards the tail, and the sizing code holds the tail in saturation there: 0.187 V of drain voltage over its saturation voltage at worst (fs_rlow, 1.35 V, 85 C). At 1.1 V and 1.35 V the pair's drains have little room, and stage 1's gain falls to 1.51 (ff_rlow, 85 C). A high ``in`` comes only with a large signal, so the sizing code asks that the chain's gain there be ten times the gain that just brings the large-signal rows' 300 mV to the limited swing. It is 44.6 dB against 23.9 dB at the worst point (ff_rlow, 1.35 V, 85 C).

The level and the offset
========================

``ref`` is the mean of ``in``: RM, 500 kohm of res_xhigh_po 0.35 um in four segments, feeds MC, an nfet_01v8_lvt gate of 6 x 10 um by 10 um, to which stage 1's M1B gate adds; together they come to about 4.3 pF at tt (RM C = 2.14 us by hand). RM was 1 Mohm on the first schematic, and halving it halves the time the output spends limited after a level step, which leaves the acquire row half its budget for the trim loop's drift. The response from ``in`` to the outputs is then a first-order high-pass at f_L = 1 / (2 pi RM C). This is the plan's f_L = A_s G_i / (2 pi C) with the sensing point at ``in`` itself (A_s = 1) and G_i = 1 / RM. A 0.2 V step of ``in`` settles as RC: the level first moves at 0.2 V / tau, and the output is back within a tenth of its limited swing once the gain times what is left of the step falls under that band, after tau ln(0.2 V A / (0.1 V_swing)), 8 tau to 10 tau. Over a run of seven equal bits (11.3 ns) ``ref`` moves 2 mV (1 - exp(-11.3 ns / tau)), 14 uV at the shortest tau, against a tenth of the 4 mV input.

This network does not cancel the amplifier's own offset. With the symmetric schematic that offset is zero, so no row on the schematic sees it, but random offset in mismatch will show in pwd_mc, and the pending row says so. The trim loop that cancels it comes next, and the narrower gain spread below is what bounds its rate and current.

The driver and the swing loop
=============================

The 400 mV differential peak-to-peak row at 50 ohm a side needs 4 mA in the output pair at the lowest-current point, and the 10 mA supply row leaves about 6 mA at the highest. A tail mirrored from a resistor reference spreads too far for that: a resistor from vdd into a diode gave 2.40 to 1 over the 36 points, and the first schematic's Vgs-over-R reference gave 2.2 to 1, because res_xhigh_po alone spreads 1.66 to 1 (1700 ohm a square at 85 C against 2454 ohm at 0 C, with the coefficient) and Vgs adds its own spread.

So the tail is set against the outputs themselves. RSA and RSB (60 kohm each) take the mean of ``outp`` and ``outn`` onto ``cm`` over RSC (70 kohm), which equals vdd - 25 ohm times the tail current when the pair steers fully or rests balanced. RTA and RTC divide vddo in the same ratio onto ``tap`` with 9.1 % taken off. A pair of nfet_01v8_lvt (4 x 2 um, L 1 um) with a pfet_01v8_lvt mirror (8 x 4 um, L 2 um) compares the two and drives MTD's gate, so the tail is meant to draw 0.091 vdd / 25 ohm, 4.91 mA at 1.35 V and 6.01 mA at 1.65 V, whatever the process and the resistors. The divided nodes sit near 0.7 vdd, where the pair has room under its mirror. One millivolt of the loop's own offset is 0.057 mA of tail, so the mirror took four tries:

.. list-table:: The swing loop's mirror, tail current at the lowest and highest points of the sizing runs
   :header-rows: 1

   * - divider, mirror
     - least tail
     - most tail
     - what set it
   * - to 0.5 vdd, 2 x 2 um at L 0.5 um, 8.5 % (prototype of six lvt stages)
     - 4.23 mA
     - 6.93 mA (fs_rhigh, 1.65 V, 85 C)
     - the mirror's offset, 12.5 mV a mA at this division; 5.61 mA was meant there
   * - to 0.7 vdd, 2 x 2 um at L 2 um, 9.1 %
     - 4.14 mA (sf_rlow, 1.35 V, 0 C)
     - not recorded
     - the mirror's diode needed 0.94 V of gate drive at sf_rlow, 1.35 V, 0 C and left the pair 0.12 V of drain voltage
   * - to 0.7 vdd, 4 x 4 um at L 0.5 um, 9.1 %
     - 4.68 mA
     - 7.60 mA (fs_rlow, 1.65 V, 85 C)
     - channel-length modulation of the short mirror; 10.64 mA of supply there
   * - to 0.7 vdd, 8 x 4 um at L 2 um, 9.1 % (drawn)
     - 4.71 mA
     - 6.43 mA
     - within 4 % under and 7 % over the design value

The sizing run gives 441 mV of swing at the lowest point (sf_rlow, 1.35 V, 0 C, by hand: twice the tail current times the load) and 9.52 mA of supply at the highest (fs_rlow, 1.65 V, 85 C, from the ac bench's operating point with vddo fed from vdd). The swing and idd rows themselves come with the eye bench.

Bias
====

Every tail but the driver's mirrors ``nb``, which comes from a constant-gm reference on the bias sheet. MGA (nfet_01v8_lvt, 2 x 3 um, L 0.25 um) and MGB (four times as wide) carry equal currents from a pfet_01v8_lvt mirror, and MGB's source sits on RGS, 1.2 kohm of res_xhigh_po 5.73 um, the loads' own kind. The loop settles where Vgs(MGA) - Vgs(MGB) = I RGS, which fixes MGA's gm at a number over RGS (1 / RGS for square-law devices at a ratio of four, ln 4 / RGS in weak inversion). MB copies the current onto ``nb``. Each stage's gm is then a fixed multiple of 1 / RGS, and because the loads are the same resistor, gm R of every stage holds over process, temperature and the resistor corners. The current goes as 1 / (mu R^2) instead: 25.5 uA at tt, 1.5 V, -40 C and 73.2 uA at 125 C, against 40.3 uA at 27 C (sizing run of 6ef06ef).

.. list-table:: The reference
   :header-rows: 1

   * - device
     - kind, size
     - role
   * - MGA
     - nfet_01v8_lvt, 2 x 3 um, L 0.25 um, diode
     - the gm device
   * - MGB
     - nfet_01v8_lvt, 8 x 3 um, L 0.25 um
     - the wide device, its source on RGS
   * - RGS
     - res_xhigh_po 5.73 um, 1.2 kohm
     - sets gm
   * - MGC
     - nfet_03v3_nvt, 4 x 4 um, L 0.9 um, gate on ``ga``
     - holds MGB's drain near MGA's, whatever vdd
   * - MP1, MP2, MP3
     - pfet_01v8_lvt, 8 x 4 um, L 1 um
     - the mirror, MP1 the diode
   * - MP2C, MP3C
     - pfet_01v8_lvt, 16 x 4 um, L 0.5 um, gates on ``gb``
     - hold MP2 and MP3 at a fixed drain-source voltage
   * - MB
     - nfet_01v8_lvt, 4 x 4 um, L 1 um, diode
     - ``nb``, the tails' unit
   * - RSU, MSU, MSD
     - res_xhigh_po 0.35 um, 500 kohm in four segments; nfet_01v8_lvt 0.42 um, L 2 um; nfet_01v8_lvt 8 x 2 um, L 0.5 um
     - the start-up path

The cascodes are there for the supply. Without them the reference current rose 16 % from 1.35 V to 1.65 V (a run of the reference alone at ss with high resistors, 0 C), from the wide device's drain-induced barrier lowering and the mirror's channel-length modulation, and over eight stages that was the largest part of the spread. MGC is native and sits at L 0.9 um, the top of its model bins, because a gate at ``ga`` leaves it almost no gate-source voltage; the pfet cascodes take their gates from the diode's, so MP2 keeps a few hundred millivolts of drain voltage. The tails went from L 0.5 um to L 1 um for the same reason, and stage 1's native pair from L 0.5 um to L 0.9 um, whose own output conductance had taken 31 % of its gain at sf_rlow, 1.35 V, 85 C, vcm 0.9 V in a prototype run.

A constant-gm loop also has a state with no current. RSU pulls ``su`` up, and MSU then pulls ``gb`` down, which turns the pfets on. Once MGA conducts, MSD holds ``su`` within 4.1 mV of vss at every point, so MSU is off in operation and draws nothing from the loop. The sizing code powers the block up from 0 V (the benches' 1 us ramp of vdd) at all 36 points and at tt, 1.5 V, -40 C and 125 C, and checks that the reference ends at its running current (at least a quarter of its current at tt; 0.633 of it at -40 C, the least) and that ``su`` is under 100 mV. Note that this ramp starts the pfet gates at 0 V, so it would start the loop with or without RSU and MSU, and at tt a ramp of 100 us started it without them as well: in the kit's models the zero state is not stable, because at the smallest currents RGS drops nothing and the loop's gain is the width ratio, four. The path's own action is shown by ``tests/test_postamp_spice.py`` at tt instead: started at the zero state with vdd up (the nfet gates at vss and the pfet gates at vdd, the bias sheet alone), the reference reaches 40.3 uA within 0.2 us, while a copy with MSU's drain moved to vss still carries 0.017 uA after 2 us. A DC operating point from a nodeset at the zero state cannot show it, because it found the running state on that copy too.

The pfet_01v8 was not used: its threshold near 0.98 V at tt leaves nothing at 1.35 V, while pfet_01v8_lvt conducts 172 uA at 1.0 V of gate drive (4 um, L 0.5 um). The layout will need a pfet_01v8_lvt generator, which the library does not have yet.

Sizing code
===========

``python3 -m blocks.postamp.sizing`` (``make postamp-sizing``) turns the choices in its ``DESIGN`` into ``blocks/postamp/params.toml``, netlists the sheets with those sizes, and runs the benches' own code at tt (1.5 V, 27 C) and at all 36 points with the res_xhigh_po coefficient restored. It uses the TIA's helpers for the kit header, the resistor lengths and the temperature rescale. Each run starts from a power-up transient, because plain operating points on this netlist landed on false solutions of the res_xhigh_po voltage coefficient (a stage output at 15 V, 0.55 A from vdd). By hand it computes each stage's gain (gm times the load in parallel with 1/gds), each node's pole (the next gate's intrinsic and overlap capacitance with Miller on the gate-drain overlap, the drain junction, half the load resistor's polysilicon capacitance), f_L from RM and the gate capacitance on ``ref``, and the white input noise of every stage referred through the gains before it (gamma 1.0, the 150 ohm source included, flicker noise left out). It prints the gain at every point and both vcm with each stage's gm R by hand, the reference's current and start-up node after every power-up, and each check, and exits 1 while one fails.

Besides the rows, it checks that the gain spreads 12 dB or less over the 72 cases (A_max at most four times A_min), that acquire takes at most 50 us (half its row, the rest left for the trim loop's drift), that f_L stays at least 10 kHz under the flow row's top (room for the trim loop's own unity-gain frequency), and the power-up above. The acquisition by hand is tau ln(0.2 V A / (0.1 V_swing)) after half the step's edge, with tau and A from the operating point at 0.8 V, where ``in`` settles after the step.

.. list-table:: Hand against the benches, sizing run of 6ef06ef (all 34 checks pass)
   :header-rows: 1

   * - figure
     - point
     - hand
     - bench
     - difference
   * - gain
     - tt, 1.5 V, 27 C, vcm 0.6 V
     - 491.7
     - 480.7
     - +2.3 %
   * - gain
     - ff_rlow, 1.35 V, 85 C, vcm 0.9 V (least)
     - 231.6
     - 223.2
     - +3.8 %
   * - gain
     - fs_rhigh, 1.65 V, 0 C, vcm 0.9 V (greatest)
     - 805.3
     - 788.0
     - +2.2 %
   * - bw
     - tt
     - 786.5 MHz
     - 715.2 MHz
     - +10.0 %
   * - bw
     - ss_rhigh, 1.65 V, 0 C, vcm 0.6 V (least)
     - 633.8 MHz
     - 559.6 MHz
     - +13.3 %
   * - f_L
     - tt
     - 74.49 kHz
     - 69.25 kHz
     - +7.6 %
   * - f_L
     - ff_rhigh, 1.35 V, 0 C, vcm 0.9 V (least)
     - 55.83 kHz
     - 51.89 kHz
     - +7.6 %
   * - noise
     - tt, vcm 0.75 V
     - 117.0 uV
     - 138.0 uV
     - -15.2 %
   * - noise
     - ss_rhigh, 1.35 V, 85 C (greatest)
     - 136.1 uV
     - 166.5 uV
     - -18.2 %
   * - acquire
     - ss_rhigh, 1.65 V, 0 C (the largest difference of the 37 points)
     - 23.74 us
     - 25.71 us
     - -7.7 %

All agree within 25 %, so a factor of two in any of them fails. The hand bandwidth is high because the model leaves out the wiring and the resistor heads' capacitance and treats the poles as real and apart. The hand noise is low because it leaves out flicker noise and the later stages' own load capacitance. ``tests/test_postamp_spice.py`` repeats the gain and f_L comparison at tt in the test run, and ``tests/test_postamp_bench.py`` puts each check just inside and just past its limit.

Results on the schematic
========================

From ``signoff run signoff/postamp.toml`` on the build of 6ef06ef (SIGNOFF OPEN, only pending rows open). Every figure is on the schematic with the res_xhigh_po coefficient restored, and noise with the body noise restored as well.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - point
     - margin
     - range
   * - gain
     - 40 dB or more
     - 46.97 dB
     - ff_rlow, 1.35 V, 85 C, vcm 0.9 V
     - 6.97 dB
     - 46.97 dB to 57.93 dB
   * - bw
     - 450 MHz or more
     - 559.6 MHz
     - ss_rhigh, 1.65 V, 0 C, vcm 0.6 V
     - 109.6 MHz
     - 559.6 MHz to 1020 MHz
   * - flow
     - 10 kHz to 200 kHz
     - 51.89 kHz and 95.01 kHz
     - ff_rhigh, 1.35 V, 0 C, vcm 0.9 V and fs_rlow, 1.65 V, 85 C, vcm 0.6 V
     - 5.2 times the lower limit, 2.1 times under the upper
     - 51.89 kHz to 95.01 kHz
   * - noise
     - 200 uV or less
     - 166.5 uV
     - ss_rhigh, 1.35 V, 85 C, vcm 0.75 V
     - 33.5 uV
     - 119.6 uV to 166.5 uV
   * - acquire
     - 100 us or less
     - 26.30 us
     - fs_rhigh, 1.65 V, 0 C
     - 73.7 us
     - 14.06 us to 26.30 us

The supply current at the ac operating points is 9.16 mA at most (ff_rlow, 1.65 V, 85 C, vcm 0.9 V, sizing run of 6ef06ef), the output tail 4.75 mA to 6.46 mA of it. The eye rows, the supply-current row and the receiver's rows are pending until their benches exist, and every row stays pending until the layout is drawn and extracted.

.. list-table:: The gain at its least and greatest point, before and after the constant-gm reference
   :header-rows: 1

   * - build
     - least
     - greatest
     - spread
   * - 1c26f49, Vgs-over-R reference, RM 1 Mohm
     - 46.88 dB, sf_rlow, 1.35 V, 85 C, vcm 0.9 V
     - 82.11 dB, fs_rhigh, 1.65 V, 0 C, vcm 0.6 V
     - 35.23 dB
   * - 6ef06ef, constant-gm reference, RM 500 kohm
     - 46.97 dB, ff_rlow, 1.35 V, 85 C, vcm 0.9 V
     - 57.93 dB, fs_rhigh, 1.65 V, 0 C, vcm 0.9 V
     - 10.96 dB

Before, gm R of each lvt stage followed the temperature and the supply (2.36 to 3.94 over the 36 points), and eight such stages made 35 dB. Now the lvt stages hold 2.21 to 2.59 and stage 1 2.00 to 2.76 (sizing run of 6ef06ef), and what is left comes from the supply (the tails' and the reference's residual channel-length modulation), stage 1's native pair, which the lvt reference tracks only in part, and the output pair, whose tail the swing loop sets in proportion to vdd.

CPU
===

The sign-off run above took 536.7 s of user time and 13.8 s of system time, 9.2 CPU minutes against the post-amplifier's 35 (74 s of wall time on 8 cores). Beside it, one run of each bench at ss_rhigh, 1.65 V, 0 C with one ngspice thread, each including its power-up transient, took:

.. list-table::
   :header-rows: 1

   * - bench
     - CPU per run
     - runs
     - CPU for the rows
   * - ac
     - 1.9 s
     - 72
     - 134 s
   * - noise
     - 2.0 s
     - 36
     - 72 s
   * - acquire
     - 8.8 s
     - 36
     - 317 s
   * - eye, first measure (1c26f49)
     - 10.8 s transient and 1.6 s power-up
     - 102 (72 and 30 in mismatch), not built
     - about 21 minutes

The acquire run still lasts 150 us, although the output now settles by 26.3 us at worst, because a run that ends before the row's 100 us could not read a slower settling. The eye figure is one run of ``python3 -m blocks.postamp.eyecost`` (``make postamp-eyecost``) at tt on the build of 1c26f49: two periods of 622.08 Mb/s PRBS7 of 4 mV at 0.75 V, 40 steps a UI at most, 11,280 points, on the schematic. Extraction will add to it, so the eye bench will need shorter runs than two full periods, or fewer steps a UI, to leave the receiver's runs room in the 35 minutes.

What was tried and dropped
==========================

These were prototype runs of a flat netlist of the same chain, not kept, at the 36 points with the coefficient restored unless a point is named.

- **References for the gain spread.** Each was written into the schematic's netlist by a script outside the repository, in place of the bias sheet's reference, and run through the ac bench's code. "8 points" is tt and seven corner points; "vcm 0.6 V" leaves out the 0.9 V cases, which added 0.6 dB to 1.8 dB where both were run.

  .. list-table::
     :header-rows: 1

     * - reference and chain
       - gain
       - spread
       - what set it
     * - constant-gm, core L 0.15 um, no cascodes (8 points)
       - 37.9 dB to 64.1 dB
       - 26.2 dB
       - the reference current rose with vdd, 16.8 uA to 28.6 uA from ss_rhigh, 1.35 V to fs_rhigh, 1.65 V at 0 C
     * - the same with a native cascode on the wide device (36 points, vcm 0.6 V)
       - 35.6 dB to 55.6 dB
       - 20.0 dB
       - the cascode in triode at 1.35 V; gm R 2.06 at tt, 1.35 V, 0 C against 2.37 at 1.65 V
     * - core L 0.5 um, pfet cascodes, start-up (36 points, vcm 0.6 V)
       - 42.2 dB to 63.2 dB
       - 21.0 dB
       - gm R 2.16 to 2.84; velocity saturation of the L 0.15 um stages against the longer core, and the supply
     * - core L 0.15 um, native cascode at L 0.9 um, tails at L 1 um (vcm 0.6 V)
       - 31.4 dB to 48.0 dB
       - 16.6 dB
       - gm R rose 11 % from 0 C to 85 C and 11 % from 1.35 V to 1.65 V
     * - the same at a ratio of eight (vcm 0.6 V)
       - 52.2 dB to 67.2 dB
       - 15.0 dB
       - as above
     * - core L 0.5 um, then 0.25 um (both vcm)
       - 50.4 dB to 63.9 dB, then 44.8 dB to 57.3 dB
       - 13.4 dB, then 12.5 dB
       - stage 1's native pair, 1.63 to 2.45, from its output conductance
     * - core L 0.2 um and 0.3 um, RGS 1.2 kohm and 1.5 kohm (both vcm)
       - 30.0 dB to 60.1 dB
       - 12.2 dB to 13.4 dB
       - as above
     * - core L 0.25 um, stage 1 at L 0.7 um, then 0.9 um (both vcm)
       - 45.4 dB to 56.1 dB, then 45.8 dB to 55.9 dB
       - 10.7 dB, then 10.2 dB
       - noise 192.8 uV at ss_rhigh, 1.35 V, 85 C with L 0.9 um (sizing run), 7 uV under the row
     * - drawn: the last with stage 1's tail at 48 units instead of 32
       - 46.97 dB to 57.93 dB
       - 10.96 dB
       - noise 166.5 uV; supply current 9.16 mA at most

- **A start-up check from the zero state at every point.** An operating point from a nodeset at the reference's zero-current state found the running state with MSU's drain moved to vss, so it shows nothing, and was dropped from the sizing code. The transient from that state is the test at tt described under "Bias"; it does not run at the other points.

- **The integrator loop, sensing at stage 3.** A_s near 10, a degenerated nfet_01v8_lvt pair into pfet_01v8_lvt diodes, with the output current divided by 16 into ``ref`` on 5 pF. The pfet and nfet output mirrors sit at different drain voltages from their diodes as ``ref`` moves, which unbalanced the pair's currents by 6 % and left 8 mV at the sensing point at tt (2.8 mV at fs_rhigh, 1.65 V, 0 C with 100 kohm of degeneration). The four stages after it amplified that into saturation, and the gain at 10 MHz was 0.05.
- **The same with a stacked nmos diode and 20 kohm of degeneration,** to bring the mirrors' drain voltages together. The operating points at many of the 36 points landed on false solutions with ``ref`` at a rail, so its offset was never read.
- **Sensing at the end.** With A_s near 1000, f_L of 80 kHz and a linear range of 0.4 V, the slew-limited acquisition 0.2 V A_s / (2 pi f_L V_lin) comes to about 1 ms (hand figure, not simulated), ten times the acquire row.
- **A tail from a resistor from vdd into a diode,** and from the Vgs-over-R reference: 2.40 and 2.2 to 1 over the 36 points, against about 1.5 that the swing and supply rows allow together.
- **Six lvt stages**: about 10.3 mA at the highest point in a prototype run, with the swing loop's first divider.
- **The swing loop's first three mirrors**, in the table under "The driver and the swing loop".

The amplifier's own offset will need a loop that cancels it without slowing the level: sensing at the end with its own slow integrator that trims ``ref`` or stage 1's loads, while RM and MC keep the acquisition. That is not built.
