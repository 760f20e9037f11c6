===================================================
Post-amplifier: chain, level, driver, bias and sizing
===================================================

``tarps_postamp`` is the limiting post-amplifier that follows the TIA. It takes the TIA's single-ended ``out`` on ``in``, compares it with ``ref``, the mean of ``in``, and drives ``outp`` and ``outn`` as an open-drain current-steering pair into 50 ohm to vdd on each side. The chain is a native differential pair, five nfet_01v8_lvt pairs with res_xhigh_po loads, a pre-driver and the output pair. A swing loop sets the output pair's tail so that the outputs' mean sits a fixed fraction of vdd below vdd, and a Vgs-over-R reference biases every other tail. ``ref`` follows ``in`` through a 1 Mohm resistor into a gate of about 4 pF, which sets the lower corner. The block exists as an xschem schematic of two sheets whose sizes all come from ``blocks/postamp/params.toml``, written by the sizing code. It has no layout yet, so signoff judges its rows on the schematic.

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
     - 8 x 5 um, L 0.5 um
     - 1.2 kohm, res_xhigh_po 5.73 um
     - MT1, 32 units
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

A unit is one 2 um finger of L 0.5 um beside the reference's diode MB (4 units), so the tails carry 8, 4 and 10 times the reference current. Every stage is DC-coupled to the next, so each pair's inputs sit one load drop (I R / 2, 0.2 V to 0.3 V) below vdd. Five lvt stages follow stage 1, one fewer than the plan's six, because a prototype run of the chain with six gave 52 dB to 92 dB and about 10.3 mA at the highest-current point (9.62 mA from vdd with vddo fed apart, and about 0.7 mA on vddo). The plan counted six for the gain at the hot, fast points, where five now give 46.9 dB.

At the worst point of each (sizing run below) stage 1 gives 1.55, each lvt stage 2.36, the pre-driver 2.19 and the output pair 0.89, by hand from the operating point. The bench's gain is 46.9 dB at its worst point, sf_rlow, 1.35 V, 85 C, against the 40 dB row.

Input range
===========

``in`` sits from 0.6 V to 1.1 V. At 0.6 V the native pair's sources fall towards the tail, and the sizing code holds the tail in saturation there: 0.399 V of drain voltage over its saturation voltage at worst (fs_rlow, 1.35 V, 85 C). At 1.1 V and 1.35 V the pair's drains have almost no room, and stage 1's gain falls to 0.33 (ff_rlow, 85 C), as the plan foresaw. A high ``in`` comes only with a large signal, so the sizing code asks that the chain's gain there be ten times the gain that just brings the large-signal rows' 300 mV to the limited swing. It is 34.2 dB against 23.9 dB at the worst point (ff_rlow, 1.35 V, 85 C).

The level and the offset
========================

``ref`` is the mean of ``in``: RM, 1 Mohm of res_xhigh_po 0.35 um in eight segments, feeds MC, an nfet_01v8_lvt gate of 6 x 10 um by 10 um, to which stage 1's M1B gate adds; together they come to 4.2 pF at tt (RM C = 4.19 us by hand). The response from ``in`` to the outputs is then a first-order high-pass at f_L = 1 / (2 pi RM C). This is the plan's f_L = A_s G_i / (2 pi C) with the sensing point at ``in`` itself (A_s = 1) and G_i = 1 / RM. A 0.2 V step of ``in`` settles as RC: the level first moves at 0.2 V / tau, and the output is back within a tenth of its limited swing once the gain times what is left of the step falls under that band, after tau ln(0.2 V A / (0.1 V_swing)), about 10 tau. Over a run of seven equal bits (11.3 ns) ``ref`` moves 2 mV (1 - exp(-11.3 ns / tau)), 7 uV at the shortest tau, against a tenth of the 4 mV input.

This network does not cancel the amplifier's own offset. With the symmetric schematic that offset is zero, so no row of this issue sees it, but random offset in mismatch will show in pwd_mc, and the pending row says so. The plan's integrator was tried first and dropped; the three tries are under "What was tried and dropped".

The driver and the swing loop
=============================

The 400 mV differential peak-to-peak row at 50 ohm a side needs 4 mA in the output pair at the lowest-current point, and the 10 mA supply row leaves about 6 mA at the highest. A tail mirrored from a resistor reference spreads too far for that: a resistor from vdd into a diode gave 2.40 to 1 over the 36 points, and the Vgs-over-R reference below gives 2.2 to 1, because res_xhigh_po alone spreads 1.66 to 1 (1700 ohm a square at 85 C against 2454 ohm at 0 C, with the coefficient) and Vgs adds its own spread.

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

The reference makes I = Vgs(MN1) / RR. MN1 (nfet_01v8_lvt, 8 x 10 um, L 0.5 um) carries the current of RD (100 kohm from vdd, four segments) and its gate sits on RR (10 kohm). MN2, a native device (4 x 4 um, L 0.5 um), passes RR's current and closes the loop, and a pfet_01v8_lvt pair (8 x 5 um, L 0.5 um) mirrors it into MB, whose gate ``nb`` feeds every tail but MTD's. A gate at 0 V leaves MN1 off and MN2 fully on, so the loop starts itself, as every bench's power-up transient from 0 V shows. Vgs falls about 1 mV/K and res_xhigh_po about 0.25 %/K, so the two drifts partly cancel in the current (a reading of the devices' coefficients, not a run), which follows the process and RR's corner, and each stage's load drop I R follows Vgs. The pfet_01v8 was not used: its threshold near 0.98 V at tt leaves nothing at 1.35 V, while pfet_01v8_lvt conducts 172 uA at 1.0 V of gate drive (4 um, L 0.5 um). The layout will need a pfet_01v8_lvt generator, which the library does not have yet.

Sizing code
===========

``python3 -m blocks.postamp.sizing`` (``make postamp-sizing``) turns the choices in its ``DESIGN`` into ``blocks/postamp/params.toml``, netlists the sheets with those sizes, and runs the benches' own code at tt (1.5 V, 27 C) and at all 36 points with the res_xhigh_po coefficient restored. It uses the TIA's helpers for the kit header, the resistor lengths and the temperature rescale. Each run starts from a power-up transient, because plain operating points on this netlist landed on false solutions of the res_xhigh_po voltage coefficient (a stage output at 15 V, 0.55 A from vdd). By hand it computes each stage's gain (gm times the load in parallel with 1/gds), each node's pole (the next gate's intrinsic and overlap capacitance with Miller on the gate-drain overlap, the drain junction, half the load resistor's polysilicon capacitance), f_L from RM and the gate capacitance on ``ref``, and the white input noise of every stage referred through the gains before it (gamma 1.0, the 150 ohm source included, flicker noise left out). It prints each check and exits 1 while one fails.

.. list-table:: Hand against the benches, sizing run of 1c26f49 (all 29 checks pass)
   :header-rows: 1

   * - figure
     - point
     - hand
     - bench
     - difference
   * - gain
     - tt, 1.5 V, 27 C, vcm 0.6 V
     - 2597
     - 2559
     - +1.5 %
   * - gain
     - sf_rlow, 1.35 V, 85 C, vcm 0.9 V (least)
     - 226.8
     - 220.8
     - +2.7 %
   * - bw
     - tt
     - 816.5 MHz
     - 715.3 MHz
     - +14.1 %
   * - bw
     - ss_rhigh, 1.65 V, 0 C, vcm 0.6 V (least)
     - 637.5 MHz
     - 535.3 MHz
     - +19.1 %
   * - f_L
     - tt
     - 38.03 kHz
     - 35.18 kHz
     - +8.1 %
   * - f_L
     - ff_rhigh, 1.35 V, 0 C, vcm 0.9 V (least)
     - 28.45 kHz
     - 26.33 kHz
     - +8.0 %
   * - noise
     - tt, vcm 0.75 V
     - 103.8 uV
     - 114.7 uV
     - -9.5 %
   * - noise
     - sf_rhigh, 1.35 V, 85 C (greatest)
     - 144.0 uV
     - 171.1 uV
     - -15.9 %

All agree within the 25 % that the issue sets, so a factor of two in any of them fails. The hand bandwidth is high because the model leaves out the wiring and the resistor heads' capacitance and treats the poles as real and apart. The hand noise is low because it leaves out flicker noise and the later stages' own load capacitance. ``tests/test_postamp_spice.py`` repeats the gain and f_L comparison at tt in the test run. The acquisition time by hand (``sizing.acquire_us``), 42.0 us at tt from the operating point at 0.6 V, sits 10.6 % under the acquire bench's 47.0 us at tt, in one run of each on 1c26f49's build.

Results on the schematic
========================

From ``signoff run signoff/postamp.toml`` on the build of 1c26f49 (SIGNOFF OPEN, only pending rows open). Every figure is on the schematic with the res_xhigh_po coefficient restored, and noise with the body noise restored as well.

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
     - 46.88 dB
     - sf_rlow, 1.35 V, 85 C, vcm 0.9 V
     - 6.88 dB
     - 46.88 dB to 82.11 dB
   * - bw
     - 450 MHz or more
     - 535.3 MHz
     - ss_rhigh, 1.65 V, 0 C, vcm 0.6 V
     - 85.3 MHz
     - 535.3 MHz to 1048 MHz
   * - flow
     - 10 kHz to 200 kHz
     - 26.33 kHz and 48.34 kHz
     - ff_rhigh, 1.35 V, 0 C, vcm 0.9 V and fs_rlow, 1.35 V, 85 C, vcm 0.6 V
     - 2.6 times the lower limit, 4.1 times under the upper
     - 26.33 kHz to 48.34 kHz
   * - noise
     - 200 uV or less
     - 171.1 uV
     - sf_rhigh, 1.35 V, 85 C, vcm 0.75 V
     - 28.9 uV
     - 89.5 uV to 171.1 uV
   * - acquire
     - 100 us or less
     - 66.09 us
     - fs_rhigh, 1.65 V, 0 C
     - 33.9 us
     - 27.4 us to 66.1 us

The gain varies from 46.9 dB to 82.1 dB, because gm R of each lvt stage follows the process and the temperature. The eye rows, the supply-current row and the receiver's rows are pending until their benches exist, and every row stays pending until the layout is drawn and extracted.

CPU
===

Measured on this machine with one ngspice thread, one run of each at ss_rhigh, 1.65 V, 0 C beside the sign-off run, each including its power-up transient (1.6 s of it). The sign-off run above took 521 s of user time and 20 s of system time, 9.0 CPU minutes against the post-amplifier's 35.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU per run
     - runs
     - CPU for the rows
   * - ac
     - 2.0 s
     - 72
     - 145 s
   * - noise
     - 2.0 s
     - 36
     - 71 s
   * - acquire
     - 8.8 s
     - 36
     - 318 s
   * - eye, first measure
     - 10.8 s transient and 1.6 s power-up
     - 102 (72 and 30 in mismatch), not built
     - about 21 minutes

The eye figure is one run of ``python3 -m blocks.postamp.eyecost`` (``make postamp-eyecost``) at tt: two periods of 622.08 Mb/s PRBS7 of 4 mV at 0.75 V, 40 steps a UI at most, 11,280 points, on the schematic. Extraction will add to it, so the eye bench will need shorter runs than two full periods, or fewer steps a UI, to leave the receiver's runs room in the 35 minutes.

What was tried and dropped
==========================

These were prototype runs of a flat netlist of the same chain, not kept, at the 36 points with the coefficient restored unless a point is named.

- **The integrator loop, sensing at stage 3.** A_s near 10, a degenerated nfet_01v8_lvt pair into pfet_01v8_lvt diodes, with the output current divided by 16 into ``ref`` on 5 pF. The pfet and nfet output mirrors sit at different drain voltages from their diodes as ``ref`` moves, which unbalanced the pair's currents by 6 % and left 8 mV at the sensing point at tt (2.8 mV at fs_rhigh, 1.65 V, 0 C with 100 kohm of degeneration). The four stages after it amplified that into saturation, and the gain at 10 MHz was 0.05.
- **The same with a stacked nmos diode and 20 kohm of degeneration,** to bring the mirrors' drain voltages together. The operating points at many of the 36 points landed on false solutions with ``ref`` at a rail, so its offset was never read.
- **Sensing at the end.** With A_s near 1000, f_L of 80 kHz and a linear range of 0.4 V, the slew-limited acquisition 0.2 V A_s / (2 pi f_L V_lin) comes to about 1 ms (hand figure, not simulated), ten times the acquire row.
- **A tail from a resistor from vdd into a diode,** and from the Vgs-over-R reference: 2.40 and 2.2 to 1 over the 36 points, against about 1.5 that the swing and supply rows allow together.
- **Six lvt stages**: about 10.3 mA at the highest point in a prototype run, with the swing loop's first divider.
- **The swing loop's first three mirrors**, in the table under "The driver and the swing loop".

The amplifier's own offset will need a loop that cancels it without slowing the level: sensing at the end with its own slow integrator that trims ``ref`` or stage 1's loads, while RM and MC keep the acquisition. That is not built.
