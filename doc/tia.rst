============================================
TIA signal path, AGC loop, sizing and layout
============================================

``tarps_tia`` is a transimpedance amplifier for a photodiode of 0.6 pF at 0.9 A/W. Light pulls current out of ``in``, and ``out`` rises by that current times the feedback resistance. The amplifier is three resistor-loaded common-source stages of nfet_01v8_lvt and a native source follower, closed by Rf from ``out`` to ``in``. Three native devices (MAGC1 to MAGC3) lower the transimpedance and the stage gains as the average photocurrent rises. This note covers the signal path and the AGC loop. The block exists as an xschem schematic of two sheets whose sizes all come from ``blocks/tia/params.toml``, and as a layout of the two sheets' cells, which signoff judges after extraction.

Ports
=====

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - in
     - input
     - photodiode cathode, virtual ground at 0.69 V to 0.86 V in the dark
   * - out
     - output
     - drives the post-amplifier; the benches load it with 100 fF
   * - agc
     - analog
     - AGC filter node, 0.85 of the averaged ``out``; an external capacitor may be added here
   * - vdd
     - supply
     - 1.35 V to 1.65 V
   * - vss
     - supply
     - ground and substrate

Sheets
======

The schematic is split where the layout is. ``tarps_tia_signal`` holds everything whose nodes carry a pole of the fast loop: M1 to M3 with their loads and source resistors, MF with MS, MB and RB, RF, the strap, MAGC1 to MAGC3 with RBP, RBP2, RBP3 and CBP, and MCX with CCX. ``tarps_tia_control`` holds the slow AGC loop: the averaging filters, the reference, the error amplifier with its mirrors, the transconductor and the replica. The top sheet ``blocks/tia/tia.sch`` places the two as ``xsig`` and ``xctl``. They meet only at the ports and at e, the AGC's gate drive, so the signal path was drawn and extracted first with the control part taken from the schematic.

.. list-table:: Ports of the sheets, in their order
   :header-rows: 1

   * - cell
     - sheet
     - ports
   * - tarps_tia_signal
     - ``blocks/tia/tia_signal.sch``
     - in, out, e (input), vdd, vss
   * - tarps_tia_control
     - ``blocks/tia/tia_control.sch``
     - in, out (inputs), agc, e (output), vdd, vss

Every other net stays inside its sheet: n1, n2, n3, s1, s2, s3, fsrc, nb, g1, g2, g3 and xc in the signal path, and ina, sr, da, d0, ta, sgs, sgr, nr and pb in the control part. The symbols ``tia_signal.sym`` and ``tia_control.sym`` are written from the sheets' pins by ``make sym`` (``tarps.symbol``), and the build refuses a symbol that no longer matches its sheet. ``make gds`` writes the whole netlist to ``build/schematic/tarps_tia.spice`` and each sheet alone beside it, which is what LVS reads for a layout of that sheet. The block's own symbol ``tia.sym`` comes from the top sheet's pins in the same way, for designers who place the TIA in their schematics: it names the subcircuit ``tarps_tia`` and carries ``spice_primitive=true``, so xschem writes one instance line (``x1 in out agc vdd vss tarps_tia``) and the bench includes the schematic or extracted netlist of the block.

The signal path
===============

.. list-table:: Devices, as written by ``tarps.sizing``
   :header-rows: 1

   * - part
     - device
     - size
     - role
   * - M1
     - nfet_01v8_lvt
     - 20 fingers of 4 um, L = 0.15 um
     - input stage, 840 ohm load, 133 ohm in the source (two 266 ohm bodies in parallel)
   * - M2
     - nfet_01v8_lvt
     - 10 fingers of 4 um, L = 0.15 um
     - second stage, 1042 ohm load, 285 ohm in the source
   * - M3
     - nfet_01v8_lvt
     - 6 fingers of 4 um, L = 0.15 um
     - third stage, 1547 ohm load, 335 ohm in the source
   * - MF
     - nfet_03v3_nvt
     - 32 fingers of 5 um, L = 0.5 um
     - source follower, drives ``out`` through the strap
   * - MS, MB
     - nfet_01v8_lvt
     - 16 um and 4 um, L = 0.5 um
     - current-sink pull-down of the follower, mirrored from a 3260 ohm reference
   * - RSTRAP
     - res_generic_m1
     - 2 um by 2 um
     - the only element between the follower source and ``out``, where stb breaks the loop
   * - RF
     - res_xhigh_po, 0.69 um
     - 4371 ohm
     - feedback

Each gain stage sets its gain by the ratio of its load to its source resistor, and the source resistors take 0.08 V to 0.15 V. The input level is therefore one lvt gate-source voltage plus that drop, 0.69 V to 0.86 V over the 36 points. The stages are wide enough to run in moderate inversion, where gm/Id is high, so a small source drop still degenerates each stage by a factor of two to three. This brings the dark loop gain T0 to between 7.7 and 14.2 over every point (the sizing code's figures), a spread of 1.9 where plain gm R stages spread by three or more.

We did not set the input device's Cgs + Cgd equal to the diode capacitance, as the thesis does (chapter 1.2). At 80 um it is 53 fF, and the whole input node is 0.78 pF with the Miller part of M1's Cgd and MCX's source junction. The noise budget has room (108 nA against 200 nA at tt), and a larger M1 would cost stage current or input bandwidth.

No fixed compensation capacitor is drawn. With T0 near 11 and the stage poles above 1.5 GHz, the dark loop holds 61 degrees or more at every point, measured by the probe. The capacitor that MCX switches onto ``in`` (see below) serves only the AGC states.

The follower is native so that ``out`` costs little headroom: its gate sits 0.05 V below to 0.15 V above ``out``. With the AGC held off, ``out`` can rise 368 mV to 451 mV above ``in`` at 1.35 V on fs and ss before stage 3 falls to a fifth of its dark current. With data from 0 to 1 mA, a one bit raises ``out`` by 1 mA times the feedback resistance that the AGC sets at 0.5 mA, which is 250 mV to 274 mV at those points.

The supply current is 1.8 mA to 3.9 mA in the dark. In the 1 mA state with the resistor coefficient restored, the sizing run finds 5.12 mA at ff_rlow, 1.65 V, 85 C, the photocurrent included.

Automatic transimpedance control
================================

Three native devices lower the transimpedance as the average photocurrent rises. MAGC1 shunts Rf. MAGC2 and MAGC3 shunt stages 2 and 1 from output to input, so they cut the stage gain and move the stage's poles up together. A loop of its own drives their gates: ``out`` and ``in`` are averaged, an error amplifier compares the averaged ``out - in`` with a set point, and a native replica turns its output current into a gate voltage that starts from a fixed distance under the native threshold.

.. list-table:: AGC devices, as written by ``tarps.sizing``
   :header-rows: 1

   * - part
     - device
     - size
     - role
   * - MAGC1
     - nfet_03v3_nvt
     - 8 fingers of 5 um, L = 0.5 um
     - drain on ``out``, source on ``in``; lowers the feedback resistance
   * - MAGC2
     - nfet_03v3_nvt
     - 2 um, L = 0.5 um
     - across stage 2 (n1 to n2)
   * - MAGC3
     - nfet_03v3_nvt
     - 2 fingers of 4 um, L = 0.5 um
     - across stage 1 (``in`` to n1)
   * - RAGC, ROFF, CAGC
     - res_xhigh_po 0.35 um, cap_mim_m3_1
     - 588 kohm in 3 segments, 3.33 Mohm in 14 segments, 44.7 um square (4.0 pF)
     - average ``out`` onto ``agc`` through a divider of 0.85, time constant 2.0 us
   * - RAGI, CAGI
     - res_xhigh_po 0.35 um, cap_mim_m3_1
     - 500 kohm in 2 segments, 4.0 pF
     - average ``in`` onto ina with the same time constant
   * - RREF, MR
     - res_xhigh_po 0.35 um, nfet_01v8_lvt
     - 450 kohm in 2 segments, 1 um by 2 um
     - resistor reference, about 2 uA
   * - MTA, MSR, MRL
     - nfet_01v8_lvt
     - 2 fingers of 1 um by 2 um; 1 um by 2 um; 1 um by 8 um
     - pair tail, replica sink, bleed
   * - MAP, MAN
     - nfet_01v8_lvt
     - 4 fingers of 1 um, L = 0.5 um; MAPD and MAND, 2 fingers each
     - error amplifier pair, gates on ``agc`` and ina, drawn as a common-centroid pair; MAPD and MAND are its end dummies, on ta with their gates on ``agc`` and ina
   * - MPA, MPE, MPD, MPL
     - pfet_01v8
     - 1 um by 1 um (MPE two fingers)
     - mirror of MAP's current into e at twice its size, and the bleed source into MPA's diode
   * - MGR, MGS, RGR, RGS, MP0, MPB
     - nfet_01v8_lvt, res_xhigh_po 0.35 um, pfet_01v8
     - 1 um by 4 um, 100 kohm each, 1 um by 1 um
     - degenerated transconductor that balances the replica's source sr against ina
   * - MRF
     - nfet_03v3_nvt
     - 4 fingers of 5 um, L = 0.5 um
     - native replica, a follower from e down to sr
   * - RBP, RBP2, RBP3
     - res_xhigh_po, 0.35 um
     - 100 kohm each
     - from e to each AGC gate
   * - CBP
     - cap_mim_m3_1
     - 10 um by 10 um
     - bootstraps the MAGC1 gate to ``in``
   * - MCX, CCX
     - nfet_03v3_nvt, cap_mim_m3_1
     - 56 fingers of 6 um, L = 0.5 um; 45 um square (4.1 pF)
     - input capacitor switched in with MAGC1's gate

The layout of the control sheet draws RAGC, ROFF, RAGI and RREF as segments in series, so that they fit under the 44.7 um capacitors. Each segment has its own two heads, so ``tarps.sizing`` sizes one segment for the resistor's ohms divided by the count, and writes its body length and the count (``ragc_l`` and ``ragc_segments``, for example). The sheet lists every segment as a device of its own, because the resistor check compares the segment counts of the two. The segments are numbered from the node the resistor feeds, so RAGC1 and ROFF1 sit on ``agc``, RAGI1 on ina and RREF1 on nr, and the nets between them are ragc_1, roff_1 and so on.

The averaging filter of ``out`` is a divider, so at DC ``agc`` sits at 0.85 of ``out`` while ina sits at ``in``. The pair therefore sees 0.85 (``out - in``) minus 0.15 ``in``, about 115 mV short of balance in the dark. That offset is the set point. It is a ratio of two resistors of one kind, so it holds over the resistor corners and temperature, and it moves only with the input level. Its filter node is the ``agc`` port, where a user may add an external capacitor to slow the loop further.

MAP's current is mirrored twice over into e. In the dark the pair still leaks a few percent of its tail through MAP, and the bleed (MPL, a quarter of the reference current) feeds that into MPA's diode, so nothing reaches e until the pair has moved well past the leak. This dead zone keeps the idle gate where the replica puts it.

The gate node e drives the native follower MRF, whose source sr carries the replica sink's current. MGS compares sr with ina through a 100 kohm degeneration, against MGR's copy of ina, and pulls e down until the two currents and MPE's current balance. In the dark MPE gives nothing, so sr settles on ina and e sits one native gate-source voltage at the sink's current density under ``in``. At 0.1 uA per um that is 90 mV to 131 mV under the native threshold over the 33 sizing points, because the replica is the same device as MAGC1 at the same source potential and tracks its threshold over process and temperature. Above the onset MPE's current raises sr above ina by twice the pair's excess current times 100 kohm, and e follows. Between 30 uA and 0.5 mA the gate rises 6.1 to 6.5 times as fast as ``out - in`` (ramp runs at tt, fs_rhigh 1.35 V 0 C and ff_rlow 1.65 V 85 C), and the 0.5 mA point needs about 300 mV of travel.

The replica loop could not be a plain diode-connected native. MAGC1's idle gate-source voltage is -0.12 V to -0.39 V over the corners, so a native diode would sit with its drain below its source. The follower and the transconductor keep the native's drain on vdd.

MCX and CCX keep the fast loop stable once MAGC1 conducts. MAGC1 in a zero bit has almost no drain-source voltage and a resistance near 150 ohm, so the feedback pole moves up among the amplifier's own poles at 1.5 GHz to 2 GHz, and without MCX the probe found -17 degrees in the zero bits of the 300 uA state. MCX shares MAGC1's gate and source, so it switches CCX onto ``in`` as MAGC1 comes on, and the input pole stays dominant in every state. MCX's drain sees only the capacitor, so it carries no DC current and changes none of the AGC's DC figures. The price is bandwidth in the middle AGC states and some noise in the dark. At ss_rhigh, 1.35 V, 85 C the small-signal bandwidth is 622 MHz in the dark, 102 MHz at 30 uA, 167 MHz at 100 uA, 358 MHz at 300 uA and 473 MHz at 1 mA (a run of the ac deck with the AGC nodes held, at 4 of the 36 points, made while the filter still ran at 1 us, which leaves these frequencies alone). In the dark MCX is partly on into CCX, which puts about 12 kohm of channel on ``in`` at tt. The noise deck at tt read 89 nA before MCX was added and reads 108 nA now. The pwd bench will show what the low middle-state bandwidth costs at 622 Mb/s.

Before MCX we tried, on the 8 points of ss_rhigh and sf_rhigh first and then on all 33 where a change looked good: MAGC3 of 4, 8 and 16 fingers; a fixed 77 fF across Rf; CBP of 20 um; RBP of 30 kohm; lifting MAGC2's gate, and MAGC3's, by 60 mV to 150 mV; a capacitor switched onto n1, n2 or n3 instead of ``in``; and the capacitor to n1 in Miller form. None held 45 degrees in the zero bits without losing the crossing in the 1000 uA state, and the Miller form fell to -47 degrees in the 1000 uA state. The switched input capacitor passed with 48 or more fingers and 40 um or more of MIM, and we drew 56 fingers of 5 um and 40 um for margin. The crossing study later showed that margin too thin where MIM runs low, and both grew (Phase margin at the crossings).

.. list-table:: AGC figures from the sizing run (``make sizing``) and the agc bench
   :header-rows: 1

   * - figure
     - worst, or range
     - limit
     - where
   * - idle gate under the native threshold
     - 89.6 mV to 131.2 mV
     - 60 mV to 140 mV
     - fs_rlow, 1.65 V, 0 C and sf_rhigh, 1.35 V, 85 C
   * - gate travel by 0.5 mA
     - 271.3 mV
     - 250 mV or more
     - fs_rlow, 1.35 V, 0 C
   * - onset from MAGC1's gds on the ramp
     - 14.9 uA to 33.9 uA
     - 10 uA to 50 uA
     - sf_rhigh, 1.35 V, 85 C and ss_rlow, 1.65 V, 0 C
   * - 1 mA times the feedback resistance at 0.5 mA
     - 274 mV against 393 mV of room
     - the room above ``in``
     - ss_rhigh, 1.35 V, 0 C
   * - AGC loop at 0.5 mA
     - 54.5 deg, 22.9 dB at 1 kHz
     - 45 deg or more
     - fs_rhigh, 1.65 V, 0 C
   * - settling after a step to 0.5 mA and back
     - 1.39 us to 2.38 us
     - settled within 3 mV by the end of 15 us
     - ff_rhigh, 1.35 V, 0 C

The AGC loop is broken where RAGC meets ``agc`` and probed by double injection at 0.5 mA. At tt its gain at 1 kHz is 8.07, and a DC step of 2 mV on ``agc`` gives 8.05 (``tests/test_agc_spice.py``). A supply ramp from 0 V lands on the idle gate at all 33 points, so the loop has no second state at power-up. Some plain operating points with short nodesets do land on a state with e near vdd, but it is a solver artifact, and every bench now starts from every node of a slow input ramp.

The sizing code
===============

``python3 -m tarps.sizing`` (or ``make sizing``) writes ``blocks/tia/params.toml`` and prints each check. Our choices (widths, loads, source and filter resistors in ohms, the AGC device sizes) are the ``DESIGN`` table at the top of the module. The code turns resistances into body lengths with the kit's own formula (heads, trim and sheet), which agrees with the kit's model in ngspice within 1 %, and computes Rf from the zt row. Rf must give 2500 ohm at low resistors and 85 C with the kit's coefficient (0.74 of typical) at the weakest loop gain of 8, which needs 3801 ohm. We add 15 % and draw 4371 ohm.

It then netlists the schematic with those numbers and, at each of the 33 corner points, ramps the DC input slowly from 0 to 1 mA (``tarps.agcbench.sweep``) and takes each AGC state from the ramp. The operating point of each state holds ``agc`` at the ramp's value and starts every node at the ramp's voltage. From the devices' gm, gds, gmbs and capacitances it builds the small-signal circuit and solves that linear circuit for the loop gain (broken at the follower gate), the closed-loop transimpedance and the input capacitance. The noise integral follows the thesis's FET front-end form (chapter 3, equation 12) for a brick-wall band to 470 MHz: 4kT times the shunt conductance at ``in`` (1/Rf and MCX's channel) times the band, plus the input stage's series voltage noise times (2 pi CT)^2 times the band cubed over three. That series noise holds M1's channel, its source resistor referred to the gate, its load referred back, and stage 2's noise referred through stage 1.

The AGC part takes the idle margin from a dark operating point (MAGC1's threshold less its gate-source voltage), the gate travel and the feedback resistance at 0.5 mA from the ramp, and an onset of its own. For that onset it reads MAGC1's gds at 25 currents from 1 uA to 1 mA, forms 1/(1/Rf + gds), and finds where that has fallen 1 dB, as the agc bench does with the transimpedance at 10 MHz. CBP carries ``in`` onto MAGC1's gate at those frequencies, so its gm drops out. It also breaks the AGC loop at ``agc`` and probes it by double injection at 0.5 mA.

.. list-table:: Sizing figures at tt, 1.5 V, 27 C, and the same from ngspice on the schematic
   :header-rows: 1

   * - figure
     - sizing code
     - ngspice
     - difference
   * - loop gain at 10 MHz
     - 8.62
     - 8.25 (probe)
     - +4.5 %
   * - Rin = Rf/(1 + T0)
     - 351 ohm
     -
     -
   * - input capacitance CT
     - 776 fF
     -
     -
   * - bandwidth by equation 3
     - 536 MHz
     -
     -
   * - bandwidth with the stage poles
     - 913 MHz
     - 772 MHz (ac)
     - +18 %
   * - transimpedance at 10 MHz
     - 3734 ohm
     - 3703 ohm (ac)
     - +0.8 %
   * - input noise to 470 MHz
     - 85 nA
     - 108 nA (noise, body noise restored)
     - -21 %
   * - sensitivity
     - -32.1 dBm
     -
     -
   * - phase margin, dark
     - 76.2 deg
     - 70.5 deg (probe)
     -
   * - AGC onset
     - 24.7 uA (from MAGC1's gds)
     - 23.3 uA (agc)
     - +6 %
   * - AGC loop gain at 1 kHz, 0.5 mA
     - 8.07 (double injection)
     - 8.05 (DC step of 2 mV on ``agc``)
     - 0.2 %

The ngspice column was run by ``tests/test_sizing_spice.py`` and ``tests/test_agc_spice.py``, which require agreement within 25 % (10 % for the AGC loop gain) and show that a factor of two would fail. The hand model gives MCX's gate no signal, as it does MAGC1's, and reads its channel as a plain resistor on ``in``, which is why the noise and bandwidth stand furthest apart.

.. list-table:: Sizing checks, from the run that wrote the committed parameter file
   :header-rows: 1

   * - check
     - worst
     - limit
     - where
     - result
   * - dark T0, strongest loop
     - 14.2
     - 25 or less
     - ss_rhigh, 1.65 V, 0 C
     - met
   * - dark T0, weakest loop
     - 7.68
     - 8 or more
     - ff_rlow, 1.35 V, 85 C
     - missed
   * - T0 in the 3 uA to 50 uA states
     - 2.83 (50 uA)
     - 2 or more
     - fs_rhigh, 1.35 V, 0 C
     - met
   * - T0 in the 100 uA, 300 uA and 1000 uA states
     - 1.80, 1.14, 0.0002 (an operating point off the ramp)
     - 2 or more
     - fs_rhigh, 1.35 V, 0 C (1.65 V for 1000 uA)
     - missed by the hand model
   * - phase margin, strongest loop, 1000 uA state
     - 107 deg (hand model)
     - 45 deg or more
     - sf_rlow, 1.65 V, 0 C
     - met
   * - supply current, 1 mA, coefficient restored
     - 5.12 mA
     - 6 mA or less
     - ff_rlow, 1.65 V, 85 C
     - met
   * - room above ``in`` at 1.35 V, fs and ss
     - 368 mV against 147 mV needed
     -
     - fs_rhigh, 0 C
     - met
   * - Rf at low resistors, 85 C, coefficient restored, times T0/(1 + T0)
     - 2908 ohm
     - 2500 ohm or more
     - ff_rlow, 1.65 V, 85 C
     - met
   * - idle margin, gate travel, onset from MAGC1's gds, feedback resistance against the room, AGC loop
     - see the AGC table above
     -
     -
     - met

The hand model is not to be trusted in the high AGC states. It treats the MAGC and MCX gates as AC ground and leaves out the bootstrap. In the 1000 uA state at fs_rhigh, 1.65 V, 0 C the probe reads a loop gain of 2.49 at 1 MHz. The hand model's plain operating point does not land on the ramp there, nor at ss_rhigh, 1.65 V, 0 C. It finds a solution with ``out`` at 5.6 V (``in`` at 9.7 V at ss_rhigh), so its T0 of 0.0002 says nothing about the circuit. With one body for each filter resistor the same operating point landed 60 mV under the ramp in ``in`` and 165 mV in ``out``, and gave 0.33. The probe's own low-frequency loop gain does fall under 2 in the 1000 uA state at the weak points, 1.48 at fs_rhigh, 1.35 V, 0 C and 1.39 at ff_rlow, 1.35 V, 85 C, and is 7.33 in the dark at ff_rlow, 1.35 V, 85 C. The loop still crosses 0 dB there with more than 79 degrees. The probe's figures in this paragraph were measured before MAP and MAN were re-fingered, which moved the hand model's by up to 0.05. The room figure is quantised by the 5 uA step of its sweep, which is about 25 mV of ``out - in``.

To close the dark T0 window we tried a stage 1 load of 880, 930 and 950 ohm, which gave 7.84, 8.007 and 8.07 at the weakest point. At 950 ohm the worst phase margin fell to 47.3 degrees, a tc step run went above 6 V on ``out``, and a wide-temperature noise run read 7527 nA at fs_rhigh, -40 C, so the load stays at 840 ohm and the check stays open.

The benches
===========

Every bench holds the 0.6 pF photodiode and the 100 fF load, and sets ``.nodeset`` on ``in``, ``out``, the stage outputs, the follower source and the AGC nodes. None of them drives ``agc``, so the AGC loop sets itself in every run except where stb holds it on purpose.

.. list-table::
   :header-rows: 1

   * - bench
     - kind
     - figures
   * - ac
     - deck
     - zt_ohm at 10 MHz, bw_mhz (first fall 3 dB below the 10 MHz value), peaking_db above 10 MHz, vin_v
   * - noise
     - command: the deck run on a copy with the resistor body noise restored
     - noise_na (inoise_total, 10 kHz to 470 MHz), sens_dbm
   * - psrr
     - deck, 1 V AC on vdd
     - psrr_db at 10 MHz at ``out``
   * - agc
     - command
     - onset_ua, vin_shift_mv, zt_600_ohm, settle_us
   * - stb
     - command
     - pm_deg, lg10_db (at 10 MHz) and idd_ma in each of the nine AGC states and at the data levels of each state up to 0.5 mA
   * - pwd
     - command
     - pwd_pct, ddj_pct, swing_mv, lost_bits and agc_drift_mv of 622.08 Mb/s PRBS7 from 0 to 1 mA
   * - tc
     - command
     - zt_ohm and bw_mhz from the ac deck, onset_ua from agc, then pm_deg, lg10_db and idd_ma from stb, on a copy with every res_xhigh_po body set for the run's temperature

The agc bench first ramps the input from 0 to 1 mA over 2 ms in a transient and reads every node on a 1 uA grid. A DC sweep would be the plain choice, but under ngspice's HSPICE mode, which signoff uses, it loses its way in the AGC's high-impedance nodes and lands on solutions above vdd. The ramp is slow against the 2 us filter, and plain operating points at 0, 500 uA and 600 uA give the same input shift and slope within 0.5 mV of ``out`` (``tests/test_agc_spice.py``). vin_shift_mv is the change of ``in`` from 0 to 600 uA, and zt_600_ohm the slope of ``out`` from 500 uA to 600 uA. For the onset the bench runs an operating point and a 10 MHz AC point at 19 currents from 1 uA to 178 uA, eight a decade, each started from every node of the ramp, and refuses a point that lands more than 5 mV off the ramp. onset_ua is where the transimpedance has fallen 1 dB below its value at 1 uA, interpolated in log current. Last, the input steps from the dark to 0.5 mA with a 100 ns edge, holds 15 us, and steps back. settle_us is the later of the two times at which ``out`` last leaves 3 mV of its DC value. If ``out`` still swings more than 3 mV over the last fifth of a step, or settles away from its DC value, the bench exits non-zero and the run gives no onset, so an AGC loop that rings fails the onset row. With time steps of up to 20 ns the solver twice left what the devices allow on an edge. With a 10 ns edge at ss_rlow, 1.65 V, 0 C it settled with n1 at -1.05 V, a state where every branch current flows into n1. With a 100 ns edge, the coefficient restored and the stage 1 load at 950 ohm (a trial described under the sizing checks), ``out`` went above 6 V at fs_rhigh, 1.65 V, 0 C. The bench now holds the time step to 5 ns, which keeps both runs physical.

stb takes the strap out of a copy of the netlist (``tarps.probe``), brings its two nets out as ports through ``xsig`` to the top, and runs a voltage and a current injection there. The loop gain follows from Middlebrook's double injection ("Measurement of loop gain in feedback systems"). Each AGC state comes from the same ramp as agc: stb holds ``agc`` and ina at the ramp's values for that DC input and starts every node there. A state that lands more than 5 mV off the ramp stops the run. For each average current from 3 uA to 300 uA it then keeps those held values and probes again with the input at zero and at twice the average, the levels of a zero bit and a one bit. Where the loop gain of any run never falls through 0 dB inside 1 MHz to 20 GHz, the bench prints a comment in place of pm_deg and exits non-zero, so the run gives no figure and the row fails there.

The pwd bench sends 622.08 Mb/s PRBS7 (x^7 + x^6 + 1) as NRZ from 0 to 1 mA, with linear edges of 100 ps. It first runs the agc bench's ramp and starts every node of the transient from the ramp at the pattern's mean, 504 uA (64 ones in 127 bits), with the input held at that mean at t = 0. A plain operating point can land with the AGC gate near vdd, and the 204 ns settling period is a tenth of the 2 us filter, so it could never pull a wrong state back. The run stops when ``in``, ``out`` or ``agc`` starts more than 5 mV off the ramp. One period settles, one is measured, and three bits more give the slicer room to look late. The pattern is turned so that its run of seven ones straddles the period's start, so no edge comes near either end of the measured period. The time step is held to UI/40 (40 ps), which brings a run on the extracted block down to about 18 s of CPU. On the extraction of d65f00c at tt, 1.5 V, 27 C, steps of UI/40, UI/80 and UI/320 gave pwd_pct of 6.95 %, 7.02 % and 6.90 % and ddj_pct of 10.26 %, 10.20 % and 10.04 %.

The figures are read from ``out`` in the measured period (``tarps.pwdbench``):

* The one and zero levels are the means of ``out`` over the last quarter UI of the longest runs of ones and zeros, before the input's next edge, and the threshold lies midway.
* A slicer samples every bit at the threshold at 128 phases over two UI and keeps the fewest wrong bits. That count is lost_bits, and the middle of the widest span of phases with that count is the eye's centre.
* Every crossing of the threshold is found by linear interpolation over one period, starting half a UI before the first sample. Each run of n equal bits gives a width w between its crossings, and pwd_pct is 100 x ``|mean(w1 - n UI) - mean(w0 - n UI)|`` / (2 UI), which is half the difference of a 1010 pattern's pulse widths.
* ddj_pct is the peak-to-peak spread of the crossing times, each taken from its input edge's middle, in percent of a UI. It includes the pulse-width part.
* swing_mv is the one level less the zero level, and agc_drift_mv is ``agc`` at the end of the measured period less ``agc`` at its start. Both moments are at the same place in the pattern, so the ripple drops out.

A closed eye still gives figures. Where the slicer reads a bit wrong, where the crossings do not number the pattern's 64 edges, or where the one level is not above the zero level, the bench prints a comment with the reason, pwd_pct = 100 and ddj_pct = 100, and exits 0, so the row fails on the figure. Only a missing or unreadable waveform stops the run. When ``agc`` drifts more than 5 mV over the measured period with the eye open, the bench exits non-zero, because the eye would then be read in a state that the data do not hold. A closed eye with the same drift exits 0, since the row fails anyway.

The benches name the inner nets by their place in the hierarchy (x1.xsig.n1, x1.xctl.ina, x1.e). ``tarps.nets`` finds each one in the netlist a bench is given: in its sheet, flattened into the top as signoff's extraction names it (x1.xsig_n1), or on the single sheet of earlier netlists (x1.n1). Signoff itself rewrites the plain decks' names for an extracted cell. Where a netlist lacks one of the nets, as it can under a planted fault, the command benches set their first guesses and nodesets on the ports alone, stb holds ``agc`` alone, and each bench prints a comment line naming the missing nets.

Layout
======

``tarps_tia`` places two cells side by side, each in its own p-tap ring: the signal path on the right and the AGC control on the left, 2 um apart. ``blocks/tia/layout.py`` draws the signal path and the top, and ``blocks/tia/control.py`` the control, both from the same ``params.toml`` as the schematic and with the library's generators only. The three cells are clean in both DRC decks, match their sheets in LVS with sizes included, and have their LEF committed under ``lef/``. ``make doc/tia_layout.png`` draws the picture below from the built GDS, with the regions that the layout scripts name.

.. image:: tia_layout.png
   :width: 90%

.. list-table:: Pins of tarps_tia
   :header-rows: 1

   * - pin
     - metal
     - where
   * - in
     - met4
     - top edge, above the signal path's in column on M1's side
   * - out
     - met3
     - right edge, at the end of the out channel
   * - agc
     - met4
     - left edge, from CAGC's top plate
   * - vdd
     - met3
     - top edge, in the gap between the two cells
   * - vss
     - met1
     - the strap along the bottom edge

The signal path cell
--------------------

The three gain stages and the follower stand in one row in signal order, ``in`` on the left and ``out`` on the right. Each stage has its load above its drain bus and its source resistors below its gate strap, so every transistor is drawn with its gate bar at the bottom. A stage output runs from its drain bus down the 2.2 um gap to the next gate strap, and nothing else runs in that gap. The follower's drain bus climbs to the vdd rail on 1.5 um links, because one wide plate would turn the bus into wide metal next to the source columns (m1.3ab). MS and the strap sit under the follower's source bus, and MB with its resistor stands to its right.

``out`` leaves the strap on met3 and runs along a channel under the vss rail, far from n1, to MAGC1 and Rf on the left. MAGC1 has ``in`` on its drain bus and ``out`` on its source plate, so that the larger met2 plate hangs on the low-impedance node, and MCX is drawn the same way with xc on its plate. ``in`` runs down the left edge on met3 from MAGC3 to MCX. MAGC3 sits on stage 1's drain bus and MAGC2 over the gap where n1 runs, both with their gate bars at the top. g2 and g3 reach them on met4 over the top of the block from the gate resistors at the bottom right. CCX and CBP take the lower half, their bottom plates on met3 with nothing of the signal path under them.

Three p-tap strips (under the vss rail, above the vdd rail and between MCX and CCX) keep every n-diffusion within 15 um of a tap, which Magic's LU.2 asks for and the ring alone did not give. The strips are not rings, so the ring check does not read them. The cell is 6781 um2 (69 um by 98 um), of which CCX alone takes 1600 um2.

Magic's resistance extraction stops on signal 11 on this cell, as it does on the primitive strap cells, so the cell is extracted with wiring capacitance only (parasitics "c").

The AGC control cell
--------------------

The control cell is two columns. The left one holds the capacitors, CAGI above CAGC, each over the long resistors it filters: RAGI under CAGI, and RAGC and ROFF under CAGC. Their bottom plates are vss and are tied to the ring's left side on met3. The resistors use li and met1 only, so nothing but the grounded bottom plate lies between them and the capacitor. RAGI's heads stand above CAGI, where ``in`` reaches one of them on met4 from above, and RAGC's top head stands in the 3.4 um gap between the capacitors, where ``out`` arrives on met3. The gap keeps 1.2 um between that wire and each bottom plate (capm.2b).

The right column holds the devices in rows, from the top: the six pfets in three rows inside one n-well ring (MPL and MPD, MPA and MPE, MP0 and MPB, each pair on a shared gate), the common-centroid pair MAP and MAN, MR with MTA, MRL, MSR, and MGR beside MGS. MRF stands at the right edge of the cell, the edge next to MAGC1, with MAGC1's finger width, length and orientation (gate bar at the bottom). RGR and RGS hang under the sources of MGR and MGS, and RREF stands beside them. Two p-tap strips, one under MSR and one under the pair, keep every n-diffusion within 15 um of a tap (LU.2).

Every net that joins two rows runs on a met4 spine of its own beside the devices: da, d0, nr, agc and ina on the left, sr, pb, vdd and e on the right. A port leaves its device along its own band (drain bus, gate strap or source plate) to the spine and climbs there, so no wire runs across another device of its row. The rows are ordered so that each device's ports lie on the side of their spines. The sources of the nfet rows run out to the ring's right side on met2, and the pfets' sources up a met2 column to the n-well ring's top side. MTA's drain climbs straight into the pair's met3 plate (ta).

The pair is the generator's common-centroid cell, and the same cell is written alone as ``tarps_tia_error_pair``, labelled for the centroid check, which ``build/pairs.list`` names. Its A devices (MAP) and B devices (MAN) have their gate-area centroids within 5 nm.

The cell is 8199 um2, 82 um by 100 um. Its lower right is empty below the resistors, because the two capacitors stacked set its height.

Top assembly and supplies
-------------------------

The control's outer ring edge lies 2 um left of the signal path's, and both rings' bottom sides lie on one met1 strap, 2 um wide, along the block's bottom edge. That strap is the only ground and carries the vss pin. The signal path's vss rail meets its ring's sides, so the top widens both sides by 2 um of met1 from the rail down to the strap, which carries 6 mA at 2.8 mA/um (the kit's met1 limit at 90 C). vdd runs on a 2 um met3 strap over the signal path's vdd rail, with a via stack every 6 um, up the gap between the cells to the top edge, and along the top of the control's n-well ring.

``in`` climbs from the top of the signal path's in column on met4 to the top edge, and a branch at the control's height reaches RAGI. ``out`` leaves the left end of its channel on met4, crosses the in column at right angles, runs down the gap and enters the control on met3 to RAGC. ``e`` leaves the foot of its spine on met2, runs under CCX's grounded bottom plate and climbs to the gate resistors' heads. MRF ends up 5 um lower than MAGC1 because both rings stand on the same strap.

The LEF of a cell with a metal resistor body blocks that body as met1, since rm1 is no LEF layer. ``scripts/lef.tcl`` now does this in every cell it reads, because the strap lies inside ``tarps_tia_signal`` and only a cell's own paint can be edited. The committed LEF of the signal path and of every test cell is unchanged by this.

The resistor check reads Magic's extraction of the whole block (``make check-resistors`` takes the gain stage and ``tarps_tia``), and finds every resistor of both sheets with its segment count. The ring check reads the three cells, and the centroid check the error pair.

Faults
------

Three faults are planted in copies of the project by signoff (``[[fault]]`` in ``signoff/tia.toml``), each a patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
   * - Rf halved
     - ``rf_halved.patch`` halves Rf's body length in ``params.toml`` (1.385 um to 0.69 um), which the schematic and the layout both read
     - spec:zt
   * - Rf opened
     - ``rf_opened.patch`` stops the met1 from Rf's lower head 1 um short of MCX's drain bus, which carries ``in``
     - lvs of tarps_tia
   * - AGC gates tied off
     - ``agc_off.patch`` moves the gates of MAGC1, MAGC2 and MAGC3 to vss in the signal sheet and in the layout, where MAGC1's gate runs to the ring and the MAGC2 and MAGC3 risers land on the p-tap strip. g1 keeps RBP, CBP and MCX's gate, and g2 and g3 end at their resistors
     - spec:pwd_nominal

Wiring per net
--------------

``make wiring`` reads Magic's extraction and adds up every parasitic capacitor on a net, coupling ones included. Its total, 406.1 fF, is the same as signoff's ``tarps_tia_signal.wiring_fF`` (406.105 fF in the signoff run of 2de6616).

.. list-table:: Wiring capacitance on the fast nodes, against the plan's budgets
   :header-rows: 1

   * - net
     - extracted
     - budget
     - largest parts
   * - in
     - 66.2 fF
     - 60 fF
     - g1 20.6 fF and xc 20.0 fF (MCX's gate poly and source columns beside its drain columns), vss 14.9 fF
   * - n1
     - 18.4 fF
     - 10 fF
     - s1 9.1 fF (stage 1's own drain and source columns), vss 3.2 fF, s2 2.3 fF
   * - n2
     - 10.9 fF
     - 8 fF
     - s2 4.7 fF, vss 2.7 fF, s3 1.5 fF
   * - n3
     - 33.0 fF
     - 6 fF
     - fsrc 14.1 fF (the follower's gate beside its source columns), vss 9.3 fF, vdd 5.8 fF
   * - fsrc
     - 30.4 fF
     - 10 fF
     - n3 14.1 fF, vdd 10.9 fF, vss 4.0 fF
   * - out
     - 16.6 fF
     - none
     - vss 9.4 fF

Every budget is missed. Most of each figure is the coupling between a device's own poly, li columns and source plate, which Magic counts as wiring and the schematic does not hold, so it comes with the generators rather than with the routing. The budgets were set as a proxy for the phase margin, and the study below measures the margin itself.

The early study
---------------

``python3 -m tarps.study`` runs the TIA's schematic with ``tarps_tia_signal`` replaced by Magic's extraction of it, the AGC control staying on the schematic, through the ac deck, stb and stb on the tc bench's rescaled copy. It runs the plain schematic beside it with the same code. The points are the four with the least phase margin in the signoff run of fb27b61 and the one with the least bandwidth, and the noise and zt rows were run at their own worst points with ``--benches noise ac``. On the schematic the study gives the same figures as signoff at those points (53.92 deg, 506.3 MHz, 135.2 nA and 2980 ohm), which checks its plumbing against signoff's own runs.

.. list-table:: Schematic against extracted signal path (study run of 2de6616, after ``make gds extract``)
   :header-rows: 1

   * - point
     - figure
     - schematic
     - extracted
     - change
   * - ss_rhigh, 1.65 V, 0 C
     - pm, zero bit of 50 uA
     - 53.92 deg
     - 51.22 deg
     - -2.70 deg
   * - ss_rhigh, 1.65 V, 0 C
     - pm_tc, zero bit of 50 uA
     - 51.37 deg
     - 48.73 deg
     - -2.64 deg
   * - ss_rlow, 1.65 V, 0 C
     - pm, zero bit of 300 uA
     - 59.08 deg
     - 55.06 deg
     - -4.02 deg
   * - ss_rlow, 1.65 V, 0 C
     - pm_tc, zero bit of 300 uA
     - 56.65 deg
     - 52.53 deg
     - -4.12 deg
   * - sf_rhigh, 1.65 V, 0 C
     - pm, zero bit of 50 uA
     - 59.92 deg
     - 57.62 deg
     - -2.30 deg
   * - sf_rhigh, 1.65 V, 0 C
     - pm_tc, zero bit of 50 uA
     - 57.49 deg
     - 55.22 deg
     - -2.27 deg
   * - fs_rhigh, 1.65 V, 0 C
     - pm, zero bit of 50 uA
     - 60.06 deg
     - 57.23 deg
     - -2.83 deg
   * - fs_rhigh, 1.65 V, 0 C
     - pm_tc, zero bit of 50 uA
     - 57.57 deg
     - 54.81 deg
     - -2.76 deg
   * - ff_rhigh, 1.35 V, 85 C
     - bw
     - 506.3 MHz
     - 483.1 MHz
     - -23.2 MHz
   * - ff_rhigh, 1.35 V, 85 C
     - pm, one bit of 3 uA
     - 76.96 deg
     - 75.67 deg
     - -1.29 deg
   * - fs_rhigh, 1.35 V, 85 C
     - noise, resistor body noise restored
     - 135.2 nA
     - 138.0 nA
     - +2.8 nA
   * - ff_rlow, 1.35 V, 85 C
     - zt
     - 2980 ohm
     - 2971 ohm
     - -9 ohm

Every figure still holds its row, with 3.7 degrees left on pm_tc at ss_rhigh, 1.65 V, 0 C, and 83 MHz on bw. The extra capacitance on ``in`` raises the noise by 2 %. Because none fell under its limit, the layout and the sizing were left as they are. To see which node costs the margin, the study was run at ss_rhigh, 1.65 V, 0 C with the wiring of one net taken out at a time (``--without``).

.. list-table:: pm at ss_rhigh, 1.65 V, 0 C with one net's wiring taken out (extracted 51.22 deg, pm_tc 48.73 deg)
   :header-rows: 1

   * - net taken out
     - pm
     - pm_tc
   * - in
     - 50.16 deg
     - 47.81 deg
   * - n1
     - 52.65 deg
     - 50.18 deg
   * - n2
     - 52.65 deg
     - 50.15 deg
   * - n3
     - 51.50 deg
     - 48.74 deg
   * - fsrc
     - 51.96 deg
     - 49.47 deg
   * - out
     - 50.21 deg
     - 47.78 deg

n1 and n2 each cost about 1.4 degrees. n3, the furthest over its budget, costs only 0.3 degrees, since its largest part couples it to fsrc, which follows it. The wiring on ``in`` and ``out`` helps the margin, because it lowers the dominant input pole. The AGC control, drawn next, adds nothing on n1 to n3, but any capacitance it hangs on ``out`` or ``in`` moves the same way.

CPU time
--------

The sign-off must stay within 90 CPU minutes (user and system time of ``signoff run signoff/tia.toml`` and everything it starts), so that CI ends within an hour on 2 cores.

.. list-table:: CPU time of the TIA sign-off, on 8 cores
   :header-rows: 1

   * - run
     - netlist
     - CPU
     - wall
   * - 2de6616
     - schematic, signal path drawn
     - 23.1 min
     - 3.0 min
   * - ec8661d
     - extracted, agc step held 30 us, onset on 25 currents
     - 88.4 min
     - 11.6 min
   * - d7b2658
     - extracted, agc step held 15 us, onset on 19 currents up to 178 uA, one ramp in tc
     - 68.7 min
     - 9.0 min
   * - d65f00c
     - extracted, pwd added
     - 96.0 min
     - 19.6 min
   * - 20120c2
     - extracted, agc step held 10 us, onset points end past the 1 dB drop
     - 81.0 min
     - 15.9 min
   * - 01d8810
     - the whole ``.ci/run`` on a clean clone (tests, both builds, both sign-offs), idle machine
     - 73.3 min
     - 11.5 min
   * - 03eb65f
     - the same, after a change to this note alone, with no other job running
     - 98.4 min
     - 15.9 min

Each agc run did most of the work. Its step from the dark to 0.5 mA and back is simulated at 5 ns steps, and on the extracted block that took about 40 s of CPU with a 30 us hold, while ``out`` settles within 3 us at every point. A 15 us hold gave the same settle_us at every point of four corners (at most 2.98 us at fs_rhigh, 1.65 V, 85 C), and the last fifth of the hold, from 12 us, still lies six filter time constants past the step. The onset needs the 10 MHz points only up to where the transimpedance has dropped 1 dB, and 178 uA lies more than three grid steps past the row's 50 uA, so a high onset still shows. Every onset figure tried was the same to the last digit. tc now runs one ramp for its agc figures and its stability states, as the plan asks. An agc run now takes about 30 s of CPU and a stb run about 35 s, against 1 s for ac and noise. The mismatch rows run the agc bench 30 more times, and tc runs agc and stb again at every point. The corners, states and rows are all still there, and no finger is merged yet.

The pwd bench added 43 runs of about 18 s each, and the two runs of d65f00c and 20120c2 in the table were made while a study shared the machine (a load of about 10 on 8 cores), which made each ngspice run slower. With pwd the sign-off came to 96.0 CPU minutes, so two more cuts went into the agc bench, which tc also runs. The step now holds 10 us each way. settle_us was at most 2.98 us at every point of the run of 20120c2, as before, and the last fifth of the hold, from 8 us, lies four filter time constants past the step. The onset's points also end at the first current where the transimpedance is 1 dB down, after at least three points. The onset is read at the first fall through 1 dB, so the points past it never counted, and every onset, onset_tc and onset_mc figure of that run is the same to the printed digit. A run now takes 10 to 14 of the 19 points. The sign-off then came to 81.0 CPU minutes (4608 s user, 253 s system) under the same load. On an idle machine the whole CI run of 01d8810, the TIA sign-off included, took 73.3 CPU minutes (4170 s user, 230 s system). The next clean-clone run, of 03eb65f with the same benches, took 98.4 CPU minutes (5618 s user, 286 s system), and its tests alone 104 s against 67 s, so the machine itself ran about a third slower. Less the tests, the builds, the checks and the primitives sign-off, the TIA sign-off comes to about 90 CPU minutes in that run, which leaves no margin. It was not timed alone on an idle machine. The next cut is the plan's merged-finger netlist. Each stb state and each onset point starts ngspice afresh and loads the kit's models (about 0.25 s of a 0.74 s state run), which is where most of their CPU goes.


Results after extraction
========================

Signoff judges every row on Magic's extraction of ``tarps_tia`` (parasitics "c"). The extracted column is from ``signoff run signoff/tia.toml`` on 20120c2, whose verdict was SIGNOFF PASS. That run came before the larger CCX and wider MCX of Phase margin at the crossings, and the table below keeps it. The sign-off of 35d79f6's build, with them, is in that section and in the datasheet (``doc/datasheet/tarps_tia.rst``). Its other rows gave the figures of the run of d7b2658 within 0.01 %, and the onsets to the printed digit, though the agc bench's step is now shorter and its onset points end past the 1 dB drop (see CPU time). The schematic column is from ``signoff sim signoff/tia.toml BENCH --schematic``, for each bench, on d7b2658 and for pwd on 20120c2. The worst point and margin are the extracted netlist's. Every binding row is met, and the three faults are caught. After that run the pwd bench's source lost a repeated point at t = 0, on which ngspice had warned of non-increasing PWL times. The CI run of 01d8810 then gave pwd 12.33 % at the same worst point and pwd_nominal 7.04 %, with every other row as in the table.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - worst extracted
     - where
     - margin
   * - zt
     - 2500 ohm or more
     - 2980 ohm
     - 2971 ohm
     - ff_rlow, 1.35 V, 85 C
     - 471 ohm
   * - bw
     - 400 MHz or more
     - 506 MHz
     - 479 MHz
     - ff_rhigh, 1.35 V, 85 C
     - 79 MHz
   * - noise
     - 200 nA or less
     - 135 nA
     - 139 nA
     - fs_rhigh, 1.35 V, 85 C
     - 61 nA
   * - pm
     - 45 deg or more, every state and data level
     - 54.0 deg
     - 51.1 deg
     - ss_rhigh, 1.65 V, 0 C, zero bit of the 50 uA state
     - 6.1 deg
   * - idd
     - 6 mA or less
     - 4.68 mA
     - 4.67 mA
     - ff_rlow, 1.65 V, 85 C
     - 1.33 mA
   * - vin
     - 0.3 V to 0.95 V
     - 0.856 V
     - 0.857 V
     - fs_rlow, 1.65 V, 0 C
     - 94 mV
   * - onset
     - 10 uA to 50 uA
     - 13.4 uA to 32.4 uA
     - 13.1 uA to 32.0 uA
     - ff_rhigh, 1.35 V, 85 C (lowest)
     - 3.1 uA
   * - zt_tc
     - 2500 ohm or more
     - 2587 ohm
     - 2578 ohm
     - ff_rlow, 1.35 V, 85 C
     - 78 ohm
   * - bw_tc
     - 400 MHz or more
     - 541 MHz
     - 514 MHz
     - ff_rhigh, 1.35 V, 85 C
     - 114 MHz
   * - pm_tc
     - 45 deg or more, every state and data level
     - 51.4 deg
     - 48.6 deg
     - ss_rhigh, 1.65 V, 0 C
     - 3.6 deg
   * - idd_tc
     - 6 mA or less
     - 5.12 mA
     - 5.11 mA
     - ff_rlow, 1.65 V, 85 C
     - 0.89 mA
   * - onset_tc
     - 10 uA to 50 uA
     - 15.8 uA to 30.5 uA
     - 15.6 uA to 30.0 uA
     - sf_rhigh, 1.35 V, 85 C (lowest)
     - 5.6 uA
   * - zt_mc
     - 2500 ohm or more
     - 3371 ohm
     - 2988 ohm
     - tt, sample 16 of 30
     - 488 ohm
   * - onset_mc
     - 10 uA to 50 uA
     - 17.0 uA to 26.7 uA
     - 15.4 uA to 28.9 uA
     - tt, sample 7 of 30 (lowest)
     - 5.4 uA
   * - pwd
     - 20 % or less
     - 15.95 %
     - 12.45 %
     - ff_rhigh, 1.35 V, 85 C
     - 7.55 %
   * - pwd_nominal
     - 20 % or less
     - 8.25 %
     - 6.95 %
     - tt, 1.5 V, 27 C
     - 13.05 %
   * - vin_shift (stretch)
     - 30 mV or less
     - 48.3 mV
     - 48.6 mV
     - fs_rhigh, 1.35 V, 0 C
     - missed at all 36 points
   * - zt_overload (stretch)
     - 250 ohm to 1200 ohm
     - -44 ohm to 26 ohm
     - -44 ohm to 27 ohm
     - fs_rhigh, 1.35 V, 0 C (lowest)
     - missed at all 36 points
   * - sensitivity (stretch)
     - -33 dBm or less
     - -30.1 dBm
     - -30.0 dBm
     - fs_rhigh, 1.35 V, 85 C
     - missed
   * - psrr (stretch)
     - 20 dB or more
     - 11.7 dB
     - 11.7 dB
     - ss_rhigh, 1.35 V, 85 C
     - missed
   * - peaking (stretch)
     - 2 dB or less
     - 0.17 dB
     - 0.27 dB
     - ss_rhigh, 1.65 V, 0 C
     - 1.73 dB
   * - area (stretch)
     - 10,000 um2 or less
     -
     - 15,804 um2
     - bounding box of tarps_tia
     - missed
   * - zt_wide (stretch)
     - 2500 ohm or more
     - 2858 ohm
     - 2844 ohm
     - sf_rlow, 1.5 V, 125 C
     - 344 ohm as ngspice reads the kit; fails at sf_rlow, 1.5 V, 125 C with the resistor temperature coefficient restored
   * - bw_wide (stretch)
     - 400 MHz or more
     - 616 MHz
     - 587 MHz
     - fs_rhigh, 1.5 V, 125 C
     - 187 MHz
   * - noise_wide (stretch)
     - 200 nA or less
     - 137 nA
     - 141 nA
     - fs_rhigh, 1.5 V, 125 C
     - 59 nA
   * - pm_wide (stretch)
     - 45 deg or more
     - 61.3 deg
     - 56.4 deg
     - tt, 1.5 V, -40 C
     - 11.4 deg
   * - idd_wide (stretch)
     - 6 mA or less
     - 4.20 mA
     - 4.19 mA
     - sf_rlow, 1.5 V, 125 C
     - 1.81 mA
   * - pwd_wide (stretch)
     - 20 % or less
     - 10.64 %
     - 9.00 %
     - fs_rhigh, 1.5 V, 125 C
     - 11.00 %

The extraction costs 2.8 degrees of pm and pm_tc, 27 MHz of bandwidth and 4 nA of noise at the weakest points, about what the early study of the signal path alone had shown (2.7 degrees and 23 MHz), so the control cell and the routes to it add little. The wiring on ``in`` went from 66.2 fF to 73.2 fF and on ``out`` from 16.6 fF to 24.4 fF with the branches to RAGI and RAGC (``make wiring``, whose total of 948.9 fF equals signoff's ``tarps_tia.wiring_fF``). zt_mc and onset_mc moved by more than their corner rows, because ngspice draws the mismatch samples in device order and the extracted netlist has its own order, so they are a new set of 30 samples. The schematic's mismatch samples moved the same way when the control sheet's resistors became segments.

The area row misses by 66 % (16602 um2, sign-off of 35d79f6's build). The signal path takes 7482 um2, of which CCX alone is 2025 um2, and the control 8199 um2, most of it the two 44.7 um capacitors stacked one above the other. Nothing is drawn under CCX, and the lower right of the control holds only RGR, RGS and RREF.

Before the compensation grew, the worst margin of each group of stb runs on the extracted netlist, over all 36 points, was 59.7 degrees in the settled states, 51.1 degrees in the zero bits and 60.1 degrees in the one bits, all at ss_rhigh, 1.65 V, 0 C (61.4, 53.9 and 61.2 degrees on the schematic). The dark and low states and the zero bits of the middle states are the tightest. From 50 uA up the settled states hold 78 degrees or more, because CCX makes the loop overdamped there.

Splitting the schematic into its two sheets left every corner figure as it was. It does draw the mismatch samples afresh, because ngspice draws them in the order in which it expands the devices, and MCX and CCX now come ahead of the control devices, so zt_mc and onset_mc moved as a new set of 30 samples would. Re-fingering MAP and MAN into four 1 um fingers lowered the onset by about 1 uA (14.4 uA to 13.4 uA at the low end, and 17.5 uA to 15.8 uA with the coefficient restored) and the worst pm and pm_tc by 0.2 degrees. Every other corner row held within 0.4 %.

The overload rows miss in a way that shows the AGC gain is too high at the top. Between 500 uA and 600 uA ``in`` falls by more than ``out - in`` rises, so ``out`` itself falls, and ``in`` moves 30 mV to 48 mV from the dark to 600 uA. We have not yet traced which device moves ``in``. MAGC3, which carries DC current from n1 into ``in`` once it conducts, is the first suspect.

Every eye of the pwd bench is open on the extracted block. Over its 43 points (the 36 of pwd, the nominal one and the six wide-temperature ones) no bit is lost, the crossings spread by 15.7 % of a UI at most (ff_rhigh, 1.35 V, 85 C), the swing is 209 mV to 362 mV, and ``agc`` drifts by 1.36 mV at most over the measured period. The hot, low-supply points are the worst, with ff_rhigh and sf_rhigh at 85 C and 1.35 V giving 12.4 % and 11.5 %. The extraction lowers pwd at the worst point from 15.95 % to 12.45 %. The AGC-off fault reads a closed eye at tt, with the one level 39.8 mV under the zero level and 64 bits read wrong, and pwd_nominal catches it with pwd_pct = 100.


Eye across the input range
==========================

``python3 -m tarps.eye`` (``make eye``) runs the pwd bench, with its preset, settling period and measurement unchanged, on the extracted block at five peak-to-peak input currents. It does so at tt (1.5 V, 27 C) and at ff_rhigh, 1.35 V, 85 C, the pwd row's worst point. Each run is preset at its own pattern's mean, and for 2 mA the ramp runs on to 1.11 mA. The figures below come from the run of 3eb458a (``python3 -m tarps.eye --jobs 4`` after ``make gds`` and ``signoff extract signoff/tia.toml tarps_tia``), which took 1367 s of ngspice CPU. At 1 mA they equal signoff's own pwd runs at d65f00c to the last digit.

.. list-table:: pwd bench at other input amplitudes, extracted block
   :header-rows: 1

   * - amplitude (peak to peak)
     - pwd, tt
     - ddj, tt
     - swing, tt
     - pwd, ff_rhigh
     - ddj, ff_rhigh
     - swing, ff_rhigh
   * - 20 uA
     - 0.45 %
     - 0.88 %
     - 75.6 mV
     - 1.72 %
     - 3.99 %
     - 72.6 mV
   * - 60 uA
     - 1.00 %
     - 6.54 %
     - 156.0 mV
     - 3.62 %
     - 12.41 %
     - 135.5 mV
   * - 200 uA
     - 2.46 %
     - 5.13 %
     - 213.0 mV
     - 8.13 %
     - 13.18 %
     - 188.4 mV
   * - 1 mA
     - 6.95 %
     - 10.26 %
     - 274.3 mV
     - 12.45 %
     - 15.72 %
     - 221.2 mV
   * - 2 mA
     - 10.59 %
     - 13.95 %
     - 282.5 mV
     - 16.32 %
     - 22.43 %
     - 188.9 mV

Every eye is open with no lost bit, the drift of ``agc`` over the measured period is at most 1.02 mV, and every pwd figure is within the row's 20 %. The distortion grows with the amplitude at both points, and the worst figure is 16.32 % at 2 mA at ff_rhigh. There the swing falls below the 1 mA swing, because the AGC compresses harder than the input grows.

The attack from the dark
------------------------

The attack run starts from the dark operating point, every node taken from the agc bench's ramp at 0 A, with no preset at the data's mean. From t = 0 it sends 1 mA PRBS7 data, beginning at the pattern's first zero so that the dark level is the first bit and every edge is one of the pattern's own. The run lasts 123 bits, 50 whole periods and 3 bits more (10.2 us, five times the AGC filter's time constant), at the pwd bench's time step.

We call the output settled in the last whole period. The mid level of that period (read as the pwd bench reads it) is the threshold, and each edge's settled crossing time is the time at which the same edge crosses it in the last period, counted from the edge's own bit. An edge is on time when exactly one crossing of the threshold, in the edge's own sense, lies within 0.3 UI of its settled crossing time. A crossing that is no edge's is a stray and belongs to the bit it falls in. The attack is the number of bits sent, from the first data bit, up to and including the last late edge or stray. A run is refused if ``agc`` moves more than 5 mV over the last period, or if an edge is still off within one period of it, since then the run is too short to count.

.. list-table:: Attack from the dark to 1 mA data (same run)
   :header-rows: 1

   * - point
     - attack
     - late edges
     - strays
     - agc drift over the last period
   * - tt, 1.5 V, 27 C
     - 309 bits (497 ns)
     - 124
     - 28
     - -0.01 mV
   * - ff_rhigh, 1.35 V, 85 C
     - 367 bits (590 ns)
     - 148
     - 38
     - 0.01 mV

The AGC starts from its dark state with the full transimpedance, so ``out`` first sits near 1.40 V (1.30 V at ff_rhigh) and does not come back to the zero level until about bit 125. The ones stay at that top until about bit 275, when ``agc`` has risen far enough to bring them down, and the edges reach their settled times soon after. The loop then overshoots. The swing of a whole period falls to 146 mV at 1.0 us (133 mV at 1.2 us at ff_rhigh) with the eye open, and it is within 2 mV of its final value from 2.65 us on at both points. The pwd of every period is within 0.3 % of the last period's from 2.04 us on at tt and from 2.65 us on at ff_rhigh.

The settled eye is not the pwd bench's eye. In the last period of the attack run at tt, pwd is 3.43 % with a swing of 216 mV, where the bench reads 6.95 % and 274 mV. At ff_rhigh the attack run settles at 8.71 % and 168 mV against the bench's 12.45 % and 221 mV. Note that ``agc`` ends 3.1 mV below the ramp's value at the pattern's mean at tt, and 0.6 mV above it at ff_rhigh, while the bench's own drift figure stays under 1 mV. The DC state at the mean current is therefore not the state that PRBS7 data hold, and one settling period cannot reach it. The bench reads the higher distortion at both points, so the pwd row is not flattered there, but its swing is 27 % (tt) and 31 % (ff_rhigh) above the settled one. The attack was run at 1 mA only, and neither it nor the amplitude runs with the coefficient restored.

``make doc/tia_eye_tt.png doc/tia_eye_ff_rhigh.png doc/tia_eye_tt_settled.png`` at c1cae3a drew the folded eyes below from the same run's waveforms (``scripts/eyeplot.py``), two UI wide, with the threshold in red. The first two are the pwd bench's measured period at 1 mA, and the third is the last period of the attack run at tt. Sampled at the middle of each bit, the ones of the bench's eye at tt spread over 59 mV with the pattern, against 17 mV in the settled eye (the zeros spread over 12 mV and 11 mV).

.. image:: tia_eye_tt.png
   :width: 60%

.. image:: tia_eye_ff_rhigh.png
   :width: 60%

.. image:: tia_eye_tt_settled.png
   :width: 60%


Crossing study
==============

The locked grid runs every process corner with its resistor and MIM corners at the same extreme, at 0 C and 85 C and at 1.35 V and 1.65 V, and in it ngspice sees every res_xhigh_po body at its 25 C value. The crossing study runs the extracted block at the points that the grid leaves out, through ``python3 -m tarps.study --netlist`` (``make crossing``). It has four parts.

1. pwd with the resistor temperature coefficient restored (tc_pwd) at the grid's four worst pwd points.
2. The resistor and MIM corners crossed, high resistors with low capacitors and low resistors with high capacitors, at ss, ff, sf and fs, through ac, stb and pwd. We ran all four supply and temperature ends, because the CPU allowed it, so no end is left out on a guess.
3. The slow corners (ss and fs, both resistor extremes) at -40 C, at 1.35 V and 1.65 V, and the fast corners (ff and sf, both extremes) at 125 C and 1.35 V, through stb and pwd.
4. Parts 2 and 3 again with the coefficient restored (tc_stb and tc_pwd), since the kit's resistors move further from their 25 C values at these temperatures than anywhere on the grid.

Each figure is judged against the binding limit of its row (zt, bw, pm, pm_tc and pwd). As a check of the plumbing, the study gives 60.21 deg and 57.91 deg for stb and tc_stb at ss_rhigh, 1.65 V, 0 C, the grid's own figures for pm and pm_tc there. The stb figure is the least phase margin over every AGC state and data level, and the table names that state as the data level's current on the state's average current. A pwd figure passes only where ``agc`` also drifts less than 5 mV over the measured period, as in the bench, and no run exceeded 1.5 mV.

The tables below are the run of 35d79f6's build (``make crossing JOBS=7`` after ``make gds`` and ``signoff extract signoff/tia.toml tarps_tia``), with the larger CCX and wider MCX of Phase margin at the crossings. Its 212 runs took 3132 s of ngspice CPU (81 s, 1116 s, 433 s and 1502 s for the four parts), with 7 runs at a time while other runs shared the machine.

Every figure is met. The least phase margin from 0 C to 85 C is 52.38 deg plain and 49.93 deg with the coefficient restored, both at ss with high resistors and low capacitors, 1.65 V, 0 C, in the zero bit of the 300 uA state. At -40 C it is 53.79 deg plain and 48.10 deg restored, both at ss_rhigh, 1.65 V, in the zero bit of the 50 uA state. The least zt is 2935 ohm (ff, low resistors, high capacitors, 1.35 V, 85 C), the least bandwidth 469.7 MHz (ff, high resistors, low capacitors, 1.35 V, 85 C), and the largest pwd 18.10 % (ff_rhigh, 1.35 V, 125 C, stretch), or 16.36 % there with the coefficient restored. From 0 C to 85 C the largest pwd is 15.47 %, the grid's worst point with the coefficient restored. idd, noise, the AGC onset and ac with the coefficient restored were not run at these points.

The first study, the runs of a793135 and c1cae3a on the earlier compensation, missed 45 degrees at three points, all pm_tc on the slow corner at 1.65 V in the zero bit of a middle AGC state. Phase margin at the crossings gives their cause and the fix.

.. list-table:: Misses of the first crossing study (runs of a793135 and c1cae3a)
   :header-rows: 1

   * - point
     - row
     - figure
     - limit
     - state
   * - ss_rhigh, 1.65 V, -40 C, coefficient restored
     - pm_tc
     - 41.23 deg
     - 45 deg or more
     - zero bit of the 50 uA state
   * - ss, high resistors, low capacitors, 1.65 V, 0 C, coefficient restored
     - pm_tc
     - 43.36 deg
     - 45 deg or more
     - zero bit of the 300 uA state
   * - ss_rlow, 1.65 V, -40 C, coefficient restored
     - pm_tc
     - 44.07 deg
     - 45 deg or more
     - zero bit of the 300 uA state

.. table:: Part 1, pwd with the coefficient restored

   =========================  ======  ===  =======  =======  ======
   point                      bench   row  figure   limit    result
   =========================  ======  ===  =======  =======  ======
   ff_rhigh temp=85 vdd=1.35  tc_pwd  pwd  15.47 %  <= 20 %  met
   sf_rhigh temp=85 vdd=1.35  tc_pwd  pwd  14.18 %  <= 20 %  met
   fs_rhigh temp=85 vdd=1.35  tc_pwd  pwd  12.24 %  <= 20 %  met
   ss_rhigh temp=85 vdd=1.35  tc_pwd  pwd  11.96 %  <= 20 %  met
   =========================  ======  ===  =======  =======  ======

.. table:: Part 2, resistor and MIM corners crossed

   ====================================  =====  ===  ==========================  ===========  ======
   point                                 bench  row  figure                      limit        result
   ====================================  =====  ===  ==========================  ===========  ======
   ss res=high cap=low temp=0 vdd=1.35   ac     zt   4367 ohm                    >= 2500 ohm  met
   ss res=high cap=low temp=0 vdd=1.35   ac     bw   619.3 MHz                   >= 400 MHz   met
   ss res=high cap=low temp=0 vdd=1.35   stb    pm   64.20 deg (3 uA of 3 uA)    >= 45 deg    met
   ss res=high cap=low temp=0 vdd=1.35   pwd    pwd  5.05 %                      <= 20 %      met
   ss res=high cap=low temp=0 vdd=1.65   ac     zt   4321 ohm                    >= 2500 ohm  met
   ss res=high cap=low temp=0 vdd=1.65   ac     bw   742.2 MHz                   >= 400 MHz   met
   ss res=high cap=low temp=0 vdd=1.65   stb    pm   52.38 deg (0 uA of 300 uA)  >= 45 deg    met
   ss res=high cap=low temp=0 vdd=1.65   pwd    pwd  7.50 %                      <= 20 %      met
   ss res=high cap=low temp=85 vdd=1.35  ac     zt   4103 ohm                    >= 2500 ohm  met
   ss res=high cap=low temp=85 vdd=1.35  ac     bw   578.2 MHz                   >= 400 MHz   met
   ss res=high cap=low temp=85 vdd=1.35  stb    pm   68.20 deg (3 uA of 3 uA)    >= 45 deg    met
   ss res=high cap=low temp=85 vdd=1.35  pwd    pwd  9.62 %                      <= 20 %      met
   ss res=high cap=low temp=85 vdd=1.65  ac     zt   4193 ohm                    >= 2500 ohm  met
   ss res=high cap=low temp=85 vdd=1.65  ac     bw   690.1 MHz                   >= 400 MHz   met
   ss res=high cap=low temp=85 vdd=1.65  stb    pm   62.99 deg (3 uA of 3 uA)    >= 45 deg    met
   ss res=high cap=low temp=85 vdd=1.65  pwd    pwd  7.53 %                      <= 20 %      met
   ff res=high cap=low temp=0 vdd=1.35   ac     zt   4241 ohm                    >= 2500 ohm  met
   ff res=high cap=low temp=0 vdd=1.35   ac     bw   547.2 MHz                   >= 400 MHz   met
   ff res=high cap=low temp=0 vdd=1.35   stb    pm   71.15 deg (3 uA of 3 uA)    >= 45 deg    met
   ff res=high cap=low temp=0 vdd=1.35   pwd    pwd  9.29 %                      <= 20 %      met
   ff res=high cap=low temp=0 vdd=1.65   ac     zt   4276 ohm                    >= 2500 ohm  met
   ff res=high cap=low temp=0 vdd=1.65   ac     bw   619.3 MHz                   >= 400 MHz   met
   ff res=high cap=low temp=0 vdd=1.65   stb    pm   61.58 deg (0 uA of 300 uA)  >= 45 deg    met
   ff res=high cap=low temp=0 vdd=1.65   pwd    pwd  8.19 %                      <= 20 %      met
   ff res=high cap=low temp=85 vdd=1.35  ac     zt   4006 ohm                    >= 2500 ohm  met
   ff res=high cap=low temp=85 vdd=1.35  ac     bw   469.7 MHz                   >= 400 MHz   met
   ff res=high cap=low temp=85 vdd=1.35  stb    pm   76.77 deg (3 uA of 3 uA)    >= 45 deg    met
   ff res=high cap=low temp=85 vdd=1.35  pwd    pwd  12.85 %                     <= 20 %      met
   ff res=high cap=low temp=85 vdd=1.65  ac     zt   4095 ohm                    >= 2500 ohm  met
   ff res=high cap=low temp=85 vdd=1.65  ac     bw   530.5 MHz                   >= 400 MHz   met
   ff res=high cap=low temp=85 vdd=1.65  stb    pm   73.81 deg (6 uA of 3 uA)    >= 45 deg    met
   ff res=high cap=low temp=85 vdd=1.65  pwd    pwd  9.31 %                      <= 20 %      met
   sf res=high cap=low temp=0 vdd=1.35   ac     zt   4408 ohm                    >= 2500 ohm  met
   sf res=high cap=low temp=0 vdd=1.35   ac     bw   613.0 MHz                   >= 400 MHz   met
   sf res=high cap=low temp=0 vdd=1.35   stb    pm   65.96 deg (20 uA of 10 uA)  >= 45 deg    met
   sf res=high cap=low temp=0 vdd=1.35   pwd    pwd  6.24 %                      <= 20 %      met
   sf res=high cap=low temp=0 vdd=1.65   ac     zt   4319 ohm                    >= 2500 ohm  met
   sf res=high cap=low temp=0 vdd=1.65   ac     bw   706.8 MHz                   >= 400 MHz   met
   sf res=high cap=low temp=0 vdd=1.65   stb    pm   56.60 deg (0 uA of 300 uA)  >= 45 deg    met
   sf res=high cap=low temp=0 vdd=1.65   pwd    pwd  8.28 %                      <= 20 %      met
   sf res=high cap=low temp=85 vdd=1.35  ac     zt   4055 ohm                    >= 2500 ohm  met
   sf res=high cap=low temp=85 vdd=1.35  ac     bw   530.2 MHz                   >= 400 MHz   met
   sf res=high cap=low temp=85 vdd=1.35  stb    pm   72.64 deg (6 uA of 3 uA)    >= 45 deg    met
   sf res=high cap=low temp=85 vdd=1.35  pwd    pwd  11.81 %                     <= 20 %      met
   sf res=high cap=low temp=85 vdd=1.65  ac     zt   4124 ohm                    >= 2500 ohm  met
   sf res=high cap=low temp=85 vdd=1.65  ac     bw   601.3 MHz                   >= 400 MHz   met
   sf res=high cap=low temp=85 vdd=1.65  stb    pm   69.58 deg (6 uA of 3 uA)    >= 45 deg    met
   sf res=high cap=low temp=85 vdd=1.65  pwd    pwd  8.62 %                      <= 20 %      met
   fs res=high cap=low temp=0 vdd=1.35   ac     zt   4227 ohm                    >= 2500 ohm  met
   fs res=high cap=low temp=0 vdd=1.35   ac     bw   608.9 MHz                   >= 400 MHz   met
   fs res=high cap=low temp=0 vdd=1.35   stb    pm   67.85 deg (3 uA of 3 uA)    >= 45 deg    met
   fs res=high cap=low temp=0 vdd=1.35   pwd    pwd  5.23 %                      <= 20 %      met
   fs res=high cap=low temp=0 vdd=1.65   ac     zt   4296 ohm                    >= 2500 ohm  met
   fs res=high cap=low temp=0 vdd=1.65   ac     bw   685.0 MHz                   >= 400 MHz   met
   fs res=high cap=low temp=0 vdd=1.65   stb    pm   55.65 deg (0 uA of 300 uA)  >= 45 deg    met
   fs res=high cap=low temp=0 vdd=1.65   pwd    pwd  7.21 %                      <= 20 %      met
   fs res=high cap=low temp=85 vdd=1.35  ac     zt   4062 ohm                    >= 2500 ohm  met
   fs res=high cap=low temp=85 vdd=1.35  ac     bw   534.9 MHz                   >= 400 MHz   met
   fs res=high cap=low temp=85 vdd=1.35  stb    pm   71.21 deg (3 uA of 3 uA)    >= 45 deg    met
   fs res=high cap=low temp=85 vdd=1.35  pwd    pwd  9.84 %                      <= 20 %      met
   fs res=high cap=low temp=85 vdd=1.65  ac     zt   4172 ohm                    >= 2500 ohm  met
   fs res=high cap=low temp=85 vdd=1.65  ac     bw   639.7 MHz                   >= 400 MHz   met
   fs res=high cap=low temp=85 vdd=1.65  stb    pm   65.34 deg (0 uA of 300 uA)  >= 45 deg    met
   fs res=high cap=low temp=85 vdd=1.65  pwd    pwd  7.78 %                      <= 20 %      met
   ss res=low cap=high temp=0 vdd=1.35   ac     zt   3237 ohm                    >= 2500 ohm  met
   ss res=low cap=high temp=0 vdd=1.35   ac     bw   739.7 MHz                   >= 400 MHz   met
   ss res=low cap=high temp=0 vdd=1.35   stb    pm   67.33 deg (3 uA of 3 uA)    >= 45 deg    met
   ss res=low cap=high temp=0 vdd=1.35   pwd    pwd  4.54 %                      <= 20 %      met
   ss res=low cap=high temp=0 vdd=1.65   ac     zt   3171 ohm                    >= 2500 ohm  met
   ss res=low cap=high temp=0 vdd=1.65   ac     bw   902.3 MHz                   >= 400 MHz   met
   ss res=low cap=high temp=0 vdd=1.65   stb    pm   63.45 deg (3 uA of 3 uA)    >= 45 deg    met
   ss res=low cap=high temp=0 vdd=1.65   pwd    pwd  7.43 %                      <= 20 %      met
   ss res=low cap=high temp=85 vdd=1.35  ac     zt   3007 ohm                    >= 2500 ohm  met
   ss res=low cap=high temp=85 vdd=1.35  ac     bw   688.7 MHz                   >= 400 MHz   met
   ss res=low cap=high temp=85 vdd=1.35  stb    pm   71.84 deg (3 uA of 3 uA)    >= 45 deg    met
   ss res=low cap=high temp=85 vdd=1.35  pwd    pwd  10.76 %                     <= 20 %      met
   ss res=low cap=high temp=85 vdd=1.65  ac     zt   3070 ohm                    >= 2500 ohm  met
   ss res=low cap=high temp=85 vdd=1.65  ac     bw   832.2 MHz                   >= 400 MHz   met
   ss res=low cap=high temp=85 vdd=1.65  stb    pm   66.64 deg (3 uA of 3 uA)    >= 45 deg    met
   ss res=low cap=high temp=85 vdd=1.65  pwd    pwd  7.92 %                      <= 20 %      met
   ff res=low cap=high temp=0 vdd=1.35   ac     zt   3125 ohm                    >= 2500 ohm  met
   ff res=low cap=high temp=0 vdd=1.35   ac     bw   657.4 MHz                   >= 400 MHz   met
   ff res=low cap=high temp=0 vdd=1.35   stb    pm   73.75 deg (3 uA of 3 uA)    >= 45 deg    met
   ff res=low cap=high temp=0 vdd=1.35   pwd    pwd  10.13 %                     <= 20 %      met
   ff res=low cap=high temp=0 vdd=1.65   ac     zt   3137 ohm                    >= 2500 ohm  met
   ff res=low cap=high temp=0 vdd=1.65   ac     bw   751.2 MHz                   >= 400 MHz   met
   ff res=low cap=high temp=0 vdd=1.65   stb    pm   71.46 deg (3 uA of 3 uA)    >= 45 deg    met
   ff res=low cap=high temp=0 vdd=1.65   pwd    pwd  7.98 %                      <= 20 %      met
   ff res=low cap=high temp=85 vdd=1.35  ac     zt   2935 ohm                    >= 2500 ohm  met
   ff res=low cap=high temp=85 vdd=1.35  ac     bw   566.1 MHz                   >= 400 MHz   met
   ff res=low cap=high temp=85 vdd=1.35  stb    pm   79.54 deg (3 uA of 3 uA)    >= 45 deg    met
   ff res=low cap=high temp=85 vdd=1.35  pwd    pwd  13.80 %                     <= 20 %      met
   ff res=low cap=high temp=85 vdd=1.65  ac     zt   3001 ohm                    >= 2500 ohm  met
   ff res=low cap=high temp=85 vdd=1.65  ac     bw   644.1 MHz                   >= 400 MHz   met
   ff res=low cap=high temp=85 vdd=1.65  stb    pm   76.29 deg (20 uA of 10 uA)  >= 45 deg    met
   ff res=low cap=high temp=85 vdd=1.65  pwd    pwd  9.63 %                      <= 20 %      met
   sf res=low cap=high temp=0 vdd=1.35   ac     zt   3267 ohm                    >= 2500 ohm  met
   sf res=low cap=high temp=0 vdd=1.35   ac     bw   733.6 MHz                   >= 400 MHz   met
   sf res=low cap=high temp=0 vdd=1.35   stb    pm   68.58 deg (20 uA of 10 uA)  >= 45 deg    met
   sf res=low cap=high temp=0 vdd=1.35   pwd    pwd  4.35 %                      <= 20 %      met
   sf res=low cap=high temp=0 vdd=1.65   ac     zt   3167 ohm                    >= 2500 ohm  met
   sf res=low cap=high temp=0 vdd=1.65   ac     bw   857.1 MHz                   >= 400 MHz   met
   sf res=low cap=high temp=0 vdd=1.65   stb    pm   66.94 deg (20 uA of 10 uA)  >= 45 deg    met
   sf res=low cap=high temp=0 vdd=1.65   pwd    pwd  7.81 %                      <= 20 %      met
   sf res=low cap=high temp=85 vdd=1.35  ac     zt   2990 ohm                    >= 2500 ohm  met
   sf res=low cap=high temp=85 vdd=1.35  ac     bw   634.5 MHz                   >= 400 MHz   met
   sf res=low cap=high temp=85 vdd=1.35  stb    pm   75.59 deg (6 uA of 3 uA)    >= 45 deg    met
   sf res=low cap=high temp=85 vdd=1.35  pwd    pwd  12.58 %                     <= 20 %      met
   sf res=low cap=high temp=85 vdd=1.65  ac     zt   3028 ohm                    >= 2500 ohm  met
   sf res=low cap=high temp=85 vdd=1.65  ac     bw   728.4 MHz                   >= 400 MHz   met
   sf res=low cap=high temp=85 vdd=1.65  stb    pm   72.29 deg (20 uA of 10 uA)  >= 45 deg    met
   sf res=low cap=high temp=85 vdd=1.65  pwd    pwd  8.87 %                      <= 20 %      met
   fs res=low cap=high temp=0 vdd=1.35   ac     zt   3114 ohm                    >= 2500 ohm  met
   fs res=low cap=high temp=0 vdd=1.35   ac     bw   730.2 MHz                   >= 400 MHz   met
   fs res=low cap=high temp=0 vdd=1.35   stb    pm   70.87 deg (3 uA of 3 uA)    >= 45 deg    met
   fs res=low cap=high temp=0 vdd=1.35   pwd    pwd  6.62 %                      <= 20 %      met
   fs res=low cap=high temp=0 vdd=1.65   ac     zt   3153 ohm                    >= 2500 ohm  met
   fs res=low cap=high temp=0 vdd=1.65   ac     bw   834.0 MHz                   >= 400 MHz   met
   fs res=low cap=high temp=0 vdd=1.65   stb    pm   66.49 deg (3 uA of 3 uA)    >= 45 deg    met
   fs res=low cap=high temp=0 vdd=1.65   pwd    pwd  7.23 %                      <= 20 %      met
   fs res=low cap=high temp=85 vdd=1.35  ac     zt   2967 ohm                    >= 2500 ohm  met
   fs res=low cap=high temp=85 vdd=1.35  ac     bw   640.0 MHz                   >= 400 MHz   met
   fs res=low cap=high temp=85 vdd=1.35  stb    pm   74.62 deg (3 uA of 3 uA)    >= 45 deg    met
   fs res=low cap=high temp=85 vdd=1.35  pwd    pwd  11.00 %                     <= 20 %      met
   fs res=low cap=high temp=85 vdd=1.65  ac     zt   3052 ohm                    >= 2500 ohm  met
   fs res=low cap=high temp=85 vdd=1.65  ac     bw   773.5 MHz                   >= 400 MHz   met
   fs res=low cap=high temp=85 vdd=1.65  stb    pm   69.40 deg (3 uA of 3 uA)    >= 45 deg    met
   fs res=low cap=high temp=85 vdd=1.65  pwd    pwd  8.24 %                      <= 20 %      met
   ====================================  =====  ===  ==========================  ===========  ======

.. table:: Part 3, slow corners at -40 C and fast corners at 125 C

   ==========================  =====  ===  ==========================  =========  ======
   point                       bench  row  figure                      limit      result
   ==========================  =====  ===  ==========================  =========  ======
   ss_rhigh temp=-40 vdd=1.35  stb    pm   62.60 deg (3 uA of 3 uA)    >= 45 deg  met
   ss_rhigh temp=-40 vdd=1.35  pwd    pwd  2.10 %                      <= 20 %    met
   ss_rhigh temp=-40 vdd=1.65  stb    pm   53.79 deg (0 uA of 50 uA)   >= 45 deg  met
   ss_rhigh temp=-40 vdd=1.65  pwd    pwd  7.61 %                      <= 20 %    met
   ss_rlow temp=-40 vdd=1.35   stb    pm   64.86 deg (3 uA of 3 uA)    >= 45 deg  met
   ss_rlow temp=-40 vdd=1.35   pwd    pwd  8.88 %                      <= 20 %    met
   ss_rlow temp=-40 vdd=1.65   stb    pm   58.02 deg (0 uA of 300 uA)  >= 45 deg  met
   ss_rlow temp=-40 vdd=1.65   pwd    pwd  5.92 %                      <= 20 %    met
   fs_rhigh temp=-40 vdd=1.35  stb    pm   66.58 deg (3 uA of 3 uA)    >= 45 deg  met
   fs_rhigh temp=-40 vdd=1.35  pwd    pwd  2.81 %                      <= 20 %    met
   fs_rhigh temp=-40 vdd=1.65  stb    pm   60.28 deg (0 uA of 50 uA)   >= 45 deg  met
   fs_rhigh temp=-40 vdd=1.65  pwd    pwd  7.14 %                      <= 20 %    met
   fs_rlow temp=-40 vdd=1.35   stb    pm   68.54 deg (3 uA of 3 uA)    >= 45 deg  met
   fs_rlow temp=-40 vdd=1.35   pwd    pwd  2.45 %                      <= 20 %    met
   fs_rlow temp=-40 vdd=1.65   stb    pm   61.97 deg (0 uA of 300 uA)  >= 45 deg  met
   fs_rlow temp=-40 vdd=1.65   pwd    pwd  5.49 %                      <= 20 %    met
   ff_rhigh temp=125 vdd=1.35  stb    pm   84.34 deg (6 uA of 3 uA)    >= 45 deg  met
   ff_rhigh temp=125 vdd=1.35  pwd    pwd  18.10 %                     <= 20 %    met
   ff_rlow temp=125 vdd=1.35   stb    pm   85.35 deg (6 uA of 3 uA)    >= 45 deg  met
   ff_rlow temp=125 vdd=1.35   pwd    pwd  11.59 %                     <= 20 %    met
   sf_rhigh temp=125 vdd=1.35  stb    pm   81.84 deg (6 uA of 3 uA)    >= 45 deg  met
   sf_rhigh temp=125 vdd=1.35  pwd    pwd  16.47 %                     <= 20 %    met
   sf_rlow temp=125 vdd=1.35   stb    pm   82.66 deg (6 uA of 3 uA)    >= 45 deg  met
   sf_rlow temp=125 vdd=1.35   pwd    pwd  10.58 %                     <= 20 %    met
   ==========================  =====  ===  ==========================  =========  ======

.. table:: Part 4, parts 2 and 3 with the coefficient restored

   ====================================  ======  =====  ==========================  =========  ======
   point                                 bench   row    figure                      limit      result
   ====================================  ======  =====  ==========================  =========  ======
   ss res=high cap=low temp=0 vdd=1.35   tc_stb  pm_tc  63.24 deg (3 uA of 3 uA)    >= 45 deg  met
   ss res=high cap=low temp=0 vdd=1.35   tc_pwd  pwd    5.11 %                      <= 20 %    met
   ss res=high cap=low temp=0 vdd=1.65   tc_stb  pm_tc  49.93 deg (0 uA of 300 uA)  >= 45 deg  met
   ss res=high cap=low temp=0 vdd=1.65   tc_pwd  pwd    7.66 %                      <= 20 %    met
   ss res=high cap=low temp=85 vdd=1.35  tc_stb  pm_tc  70.99 deg (3 uA of 3 uA)    >= 45 deg  met
   ss res=high cap=low temp=85 vdd=1.35  tc_pwd  pwd    9.28 %                      <= 20 %    met
   ss res=high cap=low temp=85 vdd=1.65  tc_stb  pm_tc  65.88 deg (3 uA of 3 uA)    >= 45 deg  met
   ss res=high cap=low temp=85 vdd=1.65  tc_pwd  pwd    7.23 %                      <= 20 %    met
   ff res=high cap=low temp=0 vdd=1.35   tc_stb  pm_tc  70.33 deg (3 uA of 3 uA)    >= 45 deg  met
   ff res=high cap=low temp=0 vdd=1.35   tc_pwd  pwd    9.47 %                      <= 20 %    met
   ff res=high cap=low temp=0 vdd=1.65   tc_stb  pm_tc  59.26 deg (0 uA of 300 uA)  >= 45 deg  met
   ff res=high cap=low temp=0 vdd=1.65   tc_pwd  pwd    8.34 %                      <= 20 %    met
   ff res=high cap=low temp=85 vdd=1.35  tc_stb  pm_tc  79.00 deg (3 uA of 3 uA)    >= 45 deg  met
   ff res=high cap=low temp=85 vdd=1.35  tc_pwd  pwd    12.14 %                     <= 20 %    met
   ff res=high cap=low temp=85 vdd=1.65  tc_stb  pm_tc  76.11 deg (6 uA of 3 uA)    >= 45 deg  met
   ff res=high cap=low temp=85 vdd=1.65  tc_pwd  pwd    8.90 %                      <= 20 %    met
   sf res=high cap=low temp=0 vdd=1.35   tc_stb  pm_tc  65.09 deg (20 uA of 10 uA)  >= 45 deg  met
   sf res=high cap=low temp=0 vdd=1.35   tc_pwd  pwd    6.82 %                      <= 20 %    met
   sf res=high cap=low temp=0 vdd=1.65   tc_stb  pm_tc  54.26 deg (0 uA of 300 uA)  >= 45 deg  met
   sf res=high cap=low temp=0 vdd=1.65   tc_pwd  pwd    8.33 %                      <= 20 %    met
   sf res=high cap=low temp=85 vdd=1.35  tc_stb  pm_tc  75.05 deg (6 uA of 3 uA)    >= 45 deg  met
   sf res=high cap=low temp=85 vdd=1.35  tc_pwd  pwd    11.14 %                     <= 20 %    met
   sf res=high cap=low temp=85 vdd=1.65  tc_stb  pm_tc  72.15 deg (6 uA of 3 uA)    >= 45 deg  met
   sf res=high cap=low temp=85 vdd=1.65  tc_pwd  pwd    8.30 %                      <= 20 %    met
   fs res=high cap=low temp=0 vdd=1.35   tc_stb  pm_tc  66.25 deg (0 uA of 300 uA)  >= 45 deg  met
   fs res=high cap=low temp=0 vdd=1.35   tc_pwd  pwd    5.16 %                      <= 20 %    met
   fs res=high cap=low temp=0 vdd=1.65   tc_stb  pm_tc  53.20 deg (0 uA of 300 uA)  >= 45 deg  met
   fs res=high cap=low temp=0 vdd=1.65   tc_pwd  pwd    7.37 %                      <= 20 %    met
   fs res=high cap=low temp=85 vdd=1.35  tc_stb  pm_tc  73.83 deg (3 uA of 3 uA)    >= 45 deg  met
   fs res=high cap=low temp=85 vdd=1.35  tc_pwd  pwd    9.37 %                      <= 20 %    met
   fs res=high cap=low temp=85 vdd=1.65  tc_stb  pm_tc  68.76 deg (3 uA of 3 uA)    >= 45 deg  met
   fs res=high cap=low temp=85 vdd=1.65  tc_pwd  pwd    7.49 %                      <= 20 %    met
   ss res=low cap=high temp=0 vdd=1.35   tc_stb  pm_tc  66.35 deg (3 uA of 3 uA)    >= 45 deg  met
   ss res=low cap=high temp=0 vdd=1.35   tc_pwd  pwd    4.88 %                      <= 20 %    met
   ss res=low cap=high temp=0 vdd=1.65   tc_stb  pm_tc  62.37 deg (3 uA of 3 uA)    >= 45 deg  met
   ss res=low cap=high temp=0 vdd=1.65   tc_pwd  pwd    7.58 %                      <= 20 %    met
   ss res=low cap=high temp=85 vdd=1.35  tc_stb  pm_tc  74.56 deg (3 uA of 3 uA)    >= 45 deg  met
   ss res=low cap=high temp=85 vdd=1.35  tc_pwd  pwd    10.69 %                     <= 20 %    met
   ss res=low cap=high temp=85 vdd=1.65  tc_stb  pm_tc  69.56 deg (3 uA of 3 uA)    >= 45 deg  met
   ss res=low cap=high temp=85 vdd=1.65  tc_pwd  pwd    7.76 %                      <= 20 %    met
   ff res=low cap=high temp=0 vdd=1.35   tc_stb  pm_tc  72.93 deg (3 uA of 3 uA)    >= 45 deg  met
   ff res=low cap=high temp=0 vdd=1.35   tc_pwd  pwd    10.18 %                     <= 20 %    met
   ff res=low cap=high temp=0 vdd=1.65   tc_stb  pm_tc  70.53 deg (20 uA of 10 uA)  >= 45 deg  met
   ff res=low cap=high temp=0 vdd=1.65   tc_pwd  pwd    8.10 %                      <= 20 %    met
   ff res=low cap=high temp=85 vdd=1.35  tc_stb  pm_tc  81.79 deg (3 uA of 3 uA)    >= 45 deg  met
   ff res=low cap=high temp=85 vdd=1.35  tc_pwd  pwd    13.59 %                     <= 20 %    met
   ff res=low cap=high temp=85 vdd=1.65  tc_stb  pm_tc  78.38 deg (20 uA of 10 uA)  >= 45 deg  met
   ff res=low cap=high temp=85 vdd=1.65  tc_pwd  pwd    9.44 %                      <= 20 %    met
   sf res=low cap=high temp=0 vdd=1.35   tc_stb  pm_tc  67.69 deg (20 uA of 10 uA)  >= 45 deg  met
   sf res=low cap=high temp=0 vdd=1.35   tc_pwd  pwd    5.06 %                      <= 20 %    met
   sf res=low cap=high temp=0 vdd=1.65   tc_stb  pm_tc  65.87 deg (20 uA of 10 uA)  >= 45 deg  met
   sf res=low cap=high temp=0 vdd=1.65   tc_pwd  pwd    7.90 %                      <= 20 %    met
   sf res=low cap=high temp=85 vdd=1.35  tc_stb  pm_tc  77.93 deg (6 uA of 3 uA)    >= 45 deg  met
   sf res=low cap=high temp=85 vdd=1.35  tc_pwd  pwd    12.39 %                     <= 20 %    met
   sf res=low cap=high temp=85 vdd=1.65  tc_stb  pm_tc  74.61 deg (20 uA of 10 uA)  >= 45 deg  met
   sf res=low cap=high temp=85 vdd=1.65  tc_pwd  pwd    8.61 %                      <= 20 %    met
   fs res=low cap=high temp=0 vdd=1.35   tc_stb  pm_tc  69.93 deg (3 uA of 3 uA)    >= 45 deg  met
   fs res=low cap=high temp=0 vdd=1.35   tc_pwd  pwd    6.57 %                      <= 20 %    met
   fs res=low cap=high temp=0 vdd=1.65   tc_stb  pm_tc  65.51 deg (3 uA of 3 uA)    >= 45 deg  met
   fs res=low cap=high temp=0 vdd=1.65   tc_pwd  pwd    7.35 %                      <= 20 %    met
   fs res=low cap=high temp=85 vdd=1.35  tc_stb  pm_tc  77.23 deg (3 uA of 3 uA)    >= 45 deg  met
   fs res=low cap=high temp=85 vdd=1.35  tc_pwd  pwd    10.92 %                     <= 20 %    met
   fs res=low cap=high temp=85 vdd=1.65  tc_stb  pm_tc  72.06 deg (3 uA of 3 uA)    >= 45 deg  met
   fs res=low cap=high temp=85 vdd=1.65  tc_pwd  pwd    8.09 %                      <= 20 %    met
   ss_rhigh temp=-40 vdd=1.35            tc_stb  pm_tc  60.29 deg (3 uA of 3 uA)    >= 45 deg  met
   ss_rhigh temp=-40 vdd=1.35            tc_pwd  pwd    0.46 %                      <= 20 %    met
   ss_rhigh temp=-40 vdd=1.65            tc_stb  pm_tc  48.10 deg (0 uA of 50 uA)   >= 45 deg  met
   ss_rhigh temp=-40 vdd=1.65            tc_pwd  pwd    7.67 %                      <= 20 %    met
   ss_rlow temp=-40 vdd=1.35             tc_stb  pm_tc  62.47 deg (3 uA of 3 uA)    >= 45 deg  met
   ss_rlow temp=-40 vdd=1.35             tc_pwd  pwd    5.16 %                      <= 20 %    met
   ss_rlow temp=-40 vdd=1.65             tc_stb  pm_tc  51.52 deg (0 uA of 300 uA)  >= 45 deg  met
   ss_rlow temp=-40 vdd=1.65             tc_pwd  pwd    6.34 %                      <= 20 %    met
   fs_rhigh temp=-40 vdd=1.35            tc_stb  pm_tc  64.40 deg (3 uA of 3 uA)    >= 45 deg  met
   fs_rhigh temp=-40 vdd=1.35            tc_pwd  pwd    1.69 %                      <= 20 %    met
   fs_rhigh temp=-40 vdd=1.65            tc_stb  pm_tc  54.58 deg (0 uA of 300 uA)  >= 45 deg  met
   fs_rhigh temp=-40 vdd=1.65            tc_pwd  pwd    7.04 %                      <= 20 %    met
   fs_rlow temp=-40 vdd=1.35             tc_stb  pm_tc  66.33 deg (3 uA of 3 uA)    >= 45 deg  met
   fs_rlow temp=-40 vdd=1.35             tc_pwd  pwd    2.36 %                      <= 20 %    met
   fs_rlow temp=-40 vdd=1.65             tc_stb  pm_tc  55.49 deg (0 uA of 300 uA)  >= 45 deg  met
   fs_rlow temp=-40 vdd=1.65             tc_pwd  pwd    5.92 %                      <= 20 %    met
   ff_rhigh temp=125 vdd=1.35            tc_stb  pm_tc  87.31 deg (6 uA of 3 uA)    >= 45 deg  met
   ff_rhigh temp=125 vdd=1.35            tc_pwd  pwd    16.36 %                     <= 20 %    met
   ff_rlow temp=125 vdd=1.35             tc_stb  pm_tc  88.75 deg (6 uA of 3 uA)    >= 45 deg  met
   ff_rlow temp=125 vdd=1.35             tc_pwd  pwd    11.05 %                     <= 20 %    met
   sf_rhigh temp=125 vdd=1.35            tc_stb  pm_tc  84.74 deg (6 uA of 3 uA)    >= 45 deg  met
   sf_rhigh temp=125 vdd=1.35            tc_pwd  pwd    14.84 %                     <= 20 %    met
   sf_rlow temp=125 vdd=1.35             tc_stb  pm_tc  85.98 deg (6 uA of 3 uA)    >= 45 deg  met
   sf_rlow temp=125 vdd=1.35             tc_pwd  pwd    10.06 %                     <= 20 %    met
   ====================================  ======  =====  ==========================  =========  ======

Phase margin at the crossings
=============================

The first crossing study (runs of a793135 and c1cae3a) found three phase margins under 45 degrees, all with the resistor coefficient restored and all in a zero bit of a middle AGC state on the slow corner at 1.65 V. One of them, ss with high resistors and low capacitors at 0 C, lies inside the binding ranges. The design now has a larger CCX and a wider MCX, and every crossing point from 0 C to 85 C holds 49.9 degrees or more.

In a zero bit the input is at zero while the AGC gate stays where the average put it, so MAGC1 sits in triode with almost no drain-source voltage and shunts Rf with a few hundred ohms (about 150 ohm in the 300 uA state). The feedback pole then moves up among the amplifier's own poles, and only CCX, switched onto ``in`` through MCX's channel, keeps the input pole dominant. The margin is therefore set by CCX against the channel of MCX, and both move with the corner: low MIM capacitors shrink CCX, and cold or high resistors raise the loop gain. The probe confirms both. Crossing the MIM corner alone, at ss with high resistors, 1.65 V and 0 C, cost 5.5 degrees of pm (51.12 to 45.64 degrees), and restoring the coefficient cost 2.3 more. In the 50 uA state MCX is only partly on, so CCX barely reaches ``in`` there, and that state set the margin at -40 C.

We tried each change on the extraction of 621bd28's build, with the device sizes edited in the extracted netlist, and read pm_tc at three points and pwd at the grid's worst pwd point (``python3 -m tarps.study --netlist``). The stage shunts were tried as well, since lowering the amplifier gain in the AGC states also lowers the crossover.

.. list-table:: Trials on the extracted netlist, pm_tc in degrees (with the state) and pwd
   :header-rows: 1

   * - change
     - ss, high res, low cap, 1.65 V, 0 C
     - ss_rhigh, 1.65 V, -40 C
     - ss_rhigh, 1.65 V, 0 C
     - pwd, ff_rhigh, 1.35 V, 85 C
   * - as drawn, CCX 40 um, MCX 56 x 5 um
     - 43.36 (0 of 300 uA)
     - 41.23 (0 of 50 uA)
     - 48.61 (0 of 50 uA)
     - 12.33 %
   * - CCX 45 um
     - 48.38 (0 of 50 uA)
     - 41.82 (0 of 50 uA)
     - 49.27 (0 of 50 uA)
     - 15.98 %
   * - CCX 50 um
     - 48.97 (0 of 50 uA)
     - 42.24 (0 of 50 uA)
     - not run
     - 20.69 %
   * - MCX 56 x 7.5 um
     - 39.02 (0 of 300 uA)
     - 40.11 (0 of 300 uA)
     - 47.09 (0 of 300 uA)
     - not run
   * - CCX 50 um, MCX 56 x 7.5 um
     - 55.00 (0 of 300 uA)
     - 56.55 (0 of 300 uA)
     - 60.39 (3 of 3 uA)
     - 20.62 %
   * - CCX 50 um, MCX 56 x 6 um
     - 57.62 (0 of 300 uA)
     - 48.80 (0 of 50 uA)
     - 58.77 (0 of 50 uA)
     - 20.67 %
   * - CCX 42 um, MCX 56 x 6 um
     - 45.00 (0 of 300 uA)
     - 45.93 (0 of 300 uA)
     - 53.26 (0 of 300 uA)
     - not run
   * - CCX 45 um, MCX 56 x 6.5 um
     - 49.03 (0 of 300 uA)
     - 50.19 (0 of 300 uA)
     - 57.46 (0 of 300 uA)
     - not run
   * - CCX 45 um, MCX 56 x 6 um (drawn)
     - 49.92 (0 of 300 uA)
     - 48.18 (0 of 50 uA)
     - 57.99 (0 of 50 uA)
     - 15.93 %
   * - MAGC3 doubled
     - 47.02 (0 of 50 uA)
     - 40.44 (0 of 50 uA)
     - 47.92 (0 of 50 uA)
     - 19.91 %
   * - MAGC2 and MAGC3 doubled
     - 46.79 (0 of 50 uA)
     - 40.34 (0 of 50 uA)
     - 47.69 (0 of 50 uA)
     - 23.02 %
   * - CCX 45 um, MAGC2 and MAGC3 doubled
     - 47.42 (0 of 50 uA)
     - 40.81 (0 of 50 uA)
     - 48.19 (0 of 50 uA)
     - 29.50 %

A larger CCX mends the 300 uA zero bit, and a wider MCX alone makes it worse (39.0 degrees), because MCX's channel in series with CCX is part of the compensation and a lower resistance there takes away damping. The 50 uA zero bit needs MCX to conduct harder, which a wider MCX gives. The price of every change is pwd at the hot, fast corners, where the 504 uA state's input pole comes down with CCX, and the stage shunts cost far more pwd for less margin. CCX of 45 um with MCX fingers of 6 um is the smallest of the pairs we tried that held 48 degrees at all three points. On the same netlist the grid's 36 points, the three crossed points at 1.65 V and 0 C and the three cold points kept 48.18 degrees or more in stb and tc_stb, with pwd at 15.93 % or less. We drew it (``DESIGN`` in ``tarps.sizing``, then ``make sizing``). CCX is now 4.1 pF, and CBP moved right with it, past the end of MCX's drain bus, so its feed from ``in`` now drops from the end of the bus.

The sizing code's headroom check broke on the new netlist. Its DC sweep of the input with the AGC held off stopped at ss_rhigh, 1.35 V, 0 C on an overflow in a res_xhigh_po body under gmin stepping, and with a 2.5 uA step at ss_rlow, 1.35 V, 85 C. It now ramps the input to 1.2 mA over 100 us in a transient instead, as the agc bench does. That also ends the 5 uA quantisation of the room figure, which reads 382 mV at worst (fs_rhigh, 1.35 V, 0 C) where it read 368 mV. The sizing code's loop model was not brought up to the probe in the zero bits, so ``tarps:sizing:phase_margin`` stays open. We tried it: RBP to e and CBP from ``in`` onto g1 in the linear model, and the zero and one bits as the probe runs them, with ``agc`` and ina held. At ss_rhigh, 1.65 V, 0 C on the schematic the model then read 15 to 19 degrees above the probe in every state, the dark state included (80.96 against 65.43 degrees), where with the gates grounded it read 4.5 degrees above in the dark. The bootstrap takes MCX's transconductance out of the model, and something else that the probe sees is still missing, so the change was not kept.

.. list-table:: Before and after the change, sign-off runs of 621bd28 and 35d79f6 and the crossing check
   :header-rows: 1

   * - figure
     - before
     - after
     - where (after)
   * - pm, worst on the grid
     - 51.12 deg (0 of 50 uA)
     - 60.21 deg (0 of 50 uA)
     - ss_rhigh, 1.65 V, 0 C
   * - pm_tc, worst on the grid
     - 48.61 deg (0 of 50 uA)
     - 57.91 deg (0 of 50 uA)
     - ss_rhigh, 1.65 V, 0 C
   * - pm_tc, worst crossing from 0 C to 85 C
     - 43.36 deg (0 of 300 uA)
     - 49.93 deg (0 of 300 uA)
     - ss, high res, low cap, 1.65 V, 0 C
   * - pm_tc, worst at -40 C
     - 41.23 deg (0 of 50 uA)
     - 48.10 deg (0 of 50 uA)
     - ss_rhigh, 1.65 V, -40 C
   * - noise, worst
     - 138.75 nA
     - 143.81 nA
     - fs_rhigh, 1.35 V, 85 C
   * - bw, worst
     - 479.41 MHz
     - 466.04 MHz
     - ff_rhigh, 1.35 V, 85 C
   * - bw_tc, worst
     - 513.75 MHz
     - 499.02 MHz
     - ff_rhigh, 1.35 V, 85 C
   * - zt_tc, worst
     - 2577.8 ohm
     - 2555.8 ohm
     - ff_rlow, 1.35 V, 85 C
   * - pwd, worst
     - 12.33 %
     - 16.24 %
     - ff_rhigh, 1.35 V, 85 C
   * - pwd_nominal
     - 7.04 %
     - 8.69 %
     - tt, 1.5 V, 27 C
   * - sensitivity (stretch)
     - -29.99 dBm
     - -29.84 dBm
     - fs_rhigh, 1.35 V, 85 C
   * - area (stretch)
     - 15804 um2
     - 16602 um2
     - the bounding box of tarps_tia

Every binding row is met after the change (sign-off of 35d79f6's build, SIGNOFF PASS, 3446 s user and 292 s system). The margin bought by the change went mostly into pwd, which keeps 3.8 % to its limit at ff_rhigh, 1.35 V, 85 C. zt_mc and onset_mc read a new set of samples (3282 ohm and 16.9 uA at worst), since ngspice draws the mismatch samples in device order and the wider MCX comes out of Magic in another order.

``make crossing-check``, in CI, runs stb and tc_stb on the extracted block at the points where the first crossing study found less than 3 degrees of margin: ss, sf and fs with high resistors and low capacitors at 1.65 V and 0 C, where a figure under 45 degrees fails it, and ss_rhigh, ss_rlow and fs_rhigh at 1.65 V and -40 C, which are stretch and only printed. The list is fixed. On 35d79f6's build the binding points read 49.93 degrees at worst and the cold points 48.10 degrees, and the check took 162 s user and 21 s system.

