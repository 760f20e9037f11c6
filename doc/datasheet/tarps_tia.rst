Datasheet: tarps_tia
====================

``tarps_tia`` is a transimpedance amplifier for a 0.6 pF photodiode at 0.9 A/W in SKY130, for a 1.35 V to 1.65 V
supply. Three resistor-loaded common-source stages and a native source follower are closed by a 4371 ohm
feedback resistor. An AGC loop lowers the transimpedance once the average photocurrent passes its onset
(23.0 uA at tt), so that data up to 1 mA pass with little pulse-width distortion. The design is
described in the TIA's design note.

This sheet was written by ``make datasheet`` (``python3 -m blocks.tia.datasheet``) from commit a3ba6fb014 with uncommitted changes,
from the sign-off run of its build (signoff 1.6c, verdict PASS, on the
``tarps_tia.gds`` whose SHA-256 begins 195a4cf7a7ba) and from ``make compare``'s curves of the same extraction. Every figure below comes from those runs.

Ports
-----

.. list-table:: Ports of tarps_tia
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``in``
     - in
     - photodiode cathode; light pulls current out of it
   * - ``out``
     - out
     - output, rising with the photocurrent
   * - ``agc``
     - inout
     - AGC filter node, 0.85 of the averaged out; an external capacitor to vss slows the AGC
   * - ``vdd``
     - inout
     - supply, 1.35 V to 1.65 V
   * - ``vss``
     - inout
     - ground and p-substrate

Operating conditions
--------------------

The specification holds at every corner below, at 1.35 V and 1.65 V and at 0 C and 85 C, after Magic's extraction,
with the 0.6 pF photodiode on ``in`` and 100 fF on ``out``. The wide-temperature rows are stretch rows at -40 C and
125 C.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - MOS
     - resistors
     - capacitors
     - listed at
   * - tt
     - tt
     - typ
     - typ
     - 1.5 V, 27 C
   * - ss_rhigh
     - ss
     - high
     - high
     - 1.35 V, 0 C
   * - ss_rlow
     - ss
     - low
     - low
     - 1.35 V, 85 C
   * - ff_rhigh
     - ff
     - high
     - high
     - 1.65 V, 0 C
   * - ff_rlow
     - ff
     - low
     - low
     - 1.65 V, 85 C
   * - sf_rhigh
     - sf
     - high
     - high
     - 1.65 V, 0 C
   * - sf_rlow
     - sf
     - low
     - low
     - 1.65 V, 85 C
   * - fs_rhigh
     - fs
     - high
     - high
     - 1.35 V, 0 C
   * - fs_rlow
     - fs
     - low
     - low
     - 1.35 V, 85 C

At tt, 1.5 V, 27 C the extracted block reads 3677 ohm at 10 MHz, a bandwidth of 705 MHz,
114.9 nA of integrated input noise, an input level of 0.774 V, an AGC onset of
23.0 uA and 8.69 % pulse-width distortion with data from 0 to 1 mA. pwd and the eye are read one pattern period after a DC preset at the pattern's mean, before the AGC has settled on the data. The settled eye has less distortion and a smaller swing (TIA design note, The attack from the dark).

Specification
-------------

Every row of the locked specification with its worst value over all its points, where that was, and the margin to
the nearer limit (negative past it). Stretch rows are measured and printed but bind nothing. A row missed is marked
so in the last column, and these are missed: ``vin_shift``, ``sensitivity``, ``psrr``, ``zt_overload``, ``area``, ``zt_wide`` (at sf_rlow, 1.5 V, 125 C, with the resistor temperature coefficient restored).

.. list-table:: Specification, sign-off run
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - margin
     - status
   * - zt: transimpedance at 10 MHz, no light
     - at least 2500
     - 2945.6 ohm
     - ff_rlow temp=85 vdd=1.35
     - +445.6 ohm (+17.8 %)
     - met
   * - bw: -3 dB bandwidth with the 0.6 pF photodiode and 100 fF load
     - at least 400
     - 466.04 MHz
     - ff_rhigh temp=85 vdd=1.35
     - +66.04 MHz (+16.5 %)
     - met
   * - noise: integrated input noise, 10 kHz to 470 MHz
     - at most 200
     - 143.81 nA
     - fs_rhigh temp=85 vdd=1.35
     - +56.19 nA (+28.1 %)
     - met
   * - pm: phase margin by loop-gain probe, printed for every AGC state
     - at least 45
     - 60.211 deg
     - ss_rhigh temp=0 vdd=1.65
     - +15.21 deg (+33.8 %)
     - met
   * - pwd: pulse-width distortion, 622.08 Mb/s PRBS7, 0 to 1 mA
     - at most 20
     - 16.236 %
     - ff_rhigh temp=85 vdd=1.35
     - +3.764 % (+18.8 %)
     - met
   * - pwd_nominal: pulse-width distortion at the nominal point
     - at most 20
     - 8.6865 %
     - tt
     - +11.31 % (+56.6 %)
     - met
   * - idd: supply current in every AGC state, photocurrent included
     - at most 6
     - 4.6689 mA
     - ff_rlow temp=85 vdd=1.65
     - +1.331 mA (+22.2 %)
     - met
   * - vin: input DC level (photodiode reverse bias), no light
     - at least 0.3, at most 0.95
     - 0.8565 V
     - fs_rlow temp=0 vdd=1.65
     - +0.0935 V (+9.8 %)
     - met
   * - vin_shift: input DC shift from 0 to 600 uA DC input, the DC overload test of the reference receiver
     - at most 30
     - 48.637 mV
     - fs_rhigh temp=0 vdd=1.35
     - -18.64 mV (-62.1 %)
     - missed (stretch)
   * - onset: average input current at 1 dB transimpedance compression
     - at least 10, at most 50
     - 12.982 uA
     - ff_rhigh temp=85 vdd=1.35
     - +2.982 uA (+29.8 %)
     - met
   * - zt_tc: transimpedance, resistor temperature coefficient restored
     - at least 2500
     - 2555.8 ohm
     - ff_rlow temp=85 vdd=1.35
     - +55.8 ohm (+2.2 %)
     - met
   * - bw_tc: bandwidth, resistor temperature coefficient restored
     - at least 400
     - 499.02 MHz
     - ff_rhigh temp=85 vdd=1.35
     - +99.02 MHz (+24.8 %)
     - met
   * - pm_tc: phase margin in every AGC state, resistor temperature coefficient restored
     - at least 45
     - 57.907 deg
     - ss_rhigh temp=0 vdd=1.65
     - +12.91 deg (+28.7 %)
     - met
   * - idd_tc: supply current in every AGC state, resistor temperature coefficient restored
     - at most 6
     - 5.1062 mA
     - ff_rlow temp=85 vdd=1.65
     - +0.8938 mA (+14.9 %)
     - met
   * - onset_tc: AGC onset, resistor temperature coefficient restored
     - at least 10, at most 50
     - 15.575 uA
     - sf_rhigh temp=85 vdd=1.35
     - +5.575 uA (+55.7 %)
     - met
   * - zt_mc: transimpedance in mismatch
     - at least 2500
     - 3281.5 ohm
     - tt sample 2
     - +781.5 ohm (+31.3 %)
     - met
   * - onset_mc: AGC onset in mismatch
     - at least 10, at most 50
     - 16.883 uA
     - tt sample 22
     - +6.883 uA (+68.8 %)
     - met
   * - sensitivity: sensitivity from 6.5 in/R at 0.9 A/W, 1e-10 BER
     - at most -33
     - -29.835 dBm
     - fs_rhigh temp=85 vdd=1.35
     - -3.165 dBm (-9.6 %)
     - missed (stretch)
   * - psrr: supply rejection at 10 MHz
     - at least 20
     - 11.162 dB
     - ss_rhigh temp=85 vdd=1.35
     - -8.838 dB (-44.2 %)
     - missed (stretch)
   * - peaking: closed-loop peaking above the 10 MHz transimpedance
     - at most 2
     - 0.22442 dB
     - ss_rhigh temp=0 vdd=1.65
     - +1.776 dB (+88.8 %)
     - met (stretch)
   * - zt_overload: incremental transimpedance from 500 to 600 uA DC
     - at least 250, at most 1200
     - -43.815 ohm
     - fs_rhigh temp=0 vdd=1.35
     - -293.8 ohm (-117.5 %)
     - missed (stretch)
   * - area: layout area
     - at most 10000
     - 16602 um2
     - the bounding box of tarps_tia
     - -6602 um2 (-66.0 %)
     - missed (stretch)
   * - zt_wide: transimpedance at -40 C and 125 C
     - at least 2500
     - 2814.6 ohm
     - sf_rlow temp=125 vdd=1.5
     - +314.6 ohm (+12.6 %)
     - met (stretch) as ngspice reads the kit; fails at sf_rlow, 1.5 V, 125 C with the resistor temperature coefficient restored
   * - bw_wide: bandwidth at -40 C and 125 C
     - at least 400
     - 570.33 MHz
     - fs_rhigh temp=125 vdd=1.5
     - +170.3 MHz (+42.6 %)
     - met (stretch)
   * - noise_wide: noise at -40 C and 125 C
     - at most 200
     - 146.13 nA
     - fs_rhigh temp=125 vdd=1.5
     - +53.87 nA (+26.9 %)
     - met (stretch)
   * - pm_wide: phase margin at -40 C and 125 C
     - at least 45
     - 63.624 deg
     - tt temp=-40 vdd=1.5
     - +18.62 deg (+41.4 %)
     - met (stretch)
   * - pwd_wide: pulse-width distortion at -40 C and 125 C
     - at most 20
     - 11.553 %
     - fs_rhigh temp=125 vdd=1.5
     - +8.447 % (+42.2 %)
     - met (stretch)
   * - idd_wide: supply current at -40 C and 125 C
     - at most 6
     - 4.192 mA
     - sf_rlow temp=125 vdd=1.5
     - +1.808 mA (+30.1 %)
     - met (stretch)

Plots
-----

Transimpedance against frequency at each corner, with no light:

.. image:: tarps_tia_zt.png

Input-referred noise density at tt, 1.5 V, 27 C, the res_xhigh_po bodies given their thermal noise:

.. image:: tarps_tia_noise.png

Transimpedance at 10 MHz against average input current (the AGC curve):

.. image:: tarps_tia_agc.png

The eye of 622.08 Mb/s PRBS7 from 0 to 1 mA at tt, 1.5 V, 27 C, on ``out``. pwd and the eye are read one pattern period after a DC preset at the pattern's mean, before the AGC has settled on the data. The settled eye has less distortion and a smaller swing (TIA design note, The attack from the dark).

.. image:: tarps_tia_eye.png

The layout, 16602 um2:

.. image:: tarps_tia_layout.png

Views
-----

.. list-table:: Views of tarps_tia
   :header-rows: 1

   * - view
     - file
   * - LEF abstract
     - ``lef/tarps_tia.lef``
   * - xschem symbol
     - ``blocks/tia/tia.sym`` (``x1 in out agc vdd vss tarps_tia``)
   * - schematic
     - ``blocks/tia/tia.sch``, netlisted by ``make gds`` into ``build/schematic/tarps_tia.spice``
   * - Verilog-A model
     - ``blocks/tia/tia.va`` with ``blocks/tia/tia_model.vams``, compiled by ``make va`` into ``build/va/tia.osdi``

Verilog-A model
---------------

The model holds the transimpedance and its compression by the AGC against the average input current, a two-pole
response, the input noise as a white and an f-squared density, the input DC level and the supply current. Its
figures are interpolated between the four typical points of the sign-off grid (0 C and 85 C, 1.35 V and 1.65 V), and
the curve shapes (compression, DC levels against current, the noise's white part) come from the extracted block at tt,
1.5 V, 27 C. To use it, load the compiled model and include ``blocks/tia/tia_model.spice``, which defines the
subcircuit ``tarps_tia`` with the block's ports:

.. code-block:: spice

   .control
   pre_osdi build/va/tia.osdi
   .endc
   .include blocks/tia/tia_model.spice
   X1 in out agc vdd 0 tarps_tia

Beside the extracted block at tt, 1.5 V, 27 C, with the sign-off benches' photodiode and load:

.. list-table:: Model against the extracted block
   :header-rows: 1

   * - figure
     - extracted block
     - model
     - difference
     - allowed
     - met
   * - transimpedance at 10 MHz
     - 3677 ohm
     - 3693 ohm
     - +0.4 %
     - 10 %
     - yes
   * - -3 dB bandwidth
     - 705 MHz
     - 691.7 MHz
     - -1.9 %
     - 20 %
     - yes
   * - integrated input noise
     - 114.9 nA
     - 111.1 nA
     - -3.3 %
     - 20 %
     - yes
   * - AGC onset
     - 22.97 uA
     - 22.17 uA
     - -3.5 %
     - 25 %
     - yes

These figures are read at the point where the curve shapes were taken, so they test the model's equations and the
interpolation of the sign-off figures, not its reach to other corners. The model's gaps:

* It covers the typical corner only, and holds its supply and temperature dependence as a bilinear fit of four
  points, so outside 1.35 V to 1.65 V and 0 C to 85 C it extrapolates.
* Transimpedance, bandwidth, onset and supply current follow the rows with the kit's resistor temperature coefficient
  restored. ngspice drops it, so the plain rows read high when hot (the zt row's worst is 2945.6 ohm against
  2555.8 ohm restored). The peaking follows the plain rows, which have no restored twin.
* The noise follows the noise rows, which give the res_xhigh_po bodies the thermal noise that the kit's model leaves
  out, but leave their resistance without the coefficient.
* The response is fitted for the 0.6 pF photodiode and 100 fF load. The input is held through 1 ohm and the output
  driven through 10 ohm, so another photodiode capacitance or a heavier load does not move the poles as it would in
  the block.
* The ``agc`` port carries the block's filter (RAGC and ROFF onto CAGC, 2 us), and an external capacitor slows it as
  it does the block, but its voltage is the averaged current times 500 ohm above the dark level, not the block's.
* The AGC acts on the small-signal transimpedance around the average, so large swings see no slewing and no
  nonlinearity. The model's 1 mA eye shows 0.26 % pulse-width distortion where the
  block shows 8.69 %.
