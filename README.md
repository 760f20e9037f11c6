# TARPS

TARPS is a Python library that draws SKY130 devices in klayout.db, and the optical-receiver front end that we build from them: a three-stage CMOS transimpedance amplifier with automatic transimpedance control for a 1.35 V to 1.65 V supply, followed by a limiting post-amplifier with an open-drain output driver. Every device is drawn by our own generators, on the 5 nm grid, with the rule values of the kit's DRC deck kept in one table (`tarps/tech.py`).

The library draws every device the TIA's schematic uses (the table below), matched pairs of its MOS devices, the guard rings and a deep n-well island. The first central cell of the amplifier, `tarps_tia_stage`, is one gain stage: a 120 um nfet_01v8_lvt in 30 fingers with a 495 ohm res_xhigh_po load to vdd, inside a p-tap ring, sized from `blocks/tia_stage/params.toml`.

The TIA itself, `tarps_tia`, is sized by `tarps.sizing` and has automatic transimpedance control: averaging filters, an error amplifier and a native replica that drives the AGC gates. Its schematic is drawn on two sheets, and each sheet is a cell of the layout. `tarps_tia_signal` (`blocks/tia/tia_signal.sch`) holds the three gain stages, the follower with its sink, Rf, the probe strap, the three MAGC devices, MCX and CCX, and the gate network. `tarps_tia_control` (`blocks/tia/tia_control.sch`) holds the averaging filters, the error amplifier and the replica, which drive the gate node `e`. The top sheet `blocks/tia/tia.sch` places them as `xsig` and `xctl`, with `e` as its only inner net. `blocks/tia/layout.py` draws the signal path and the top, and `blocks/tia/control.py` the AGC control. The three cells pass DRC, LVS, extraction and their LEF checks, and signoff judges every row of the specification on Magic's extraction of `tarps_tia`. It meets every row of the specification after extraction, and `signoff run signoff/tia.toml` ends in SIGNOFF PASS. The design and the figures are in `doc/tia.rst`. The `agc` port is the AGC's filter node, for an optional external capacitor. For designers who take the block, it comes with its LEF (`lef/tarps_tia.lef`), an xschem symbol (`blocks/tia/tia.sym`), a Verilog-A model compiled by OpenVAF (`blocks/tia/tia.va`, `make va`) that `make compare` holds to the extracted block at tt, and a datasheet (`doc/datasheet/tarps_tia.rst`, `make datasheet`).

The post-amplifier, `tarps_postamp`, exists as a schematic of two sheets (`blocks/postamp/`), sized by `python3 -m blocks.postamp.sizing`: a native input pair against `ref`, the mean of `in`, five nfet_01v8_lvt gain stages, a pre-driver and an open-drain output pair whose tail a swing loop sets from the outputs' mean. A constant-gm reference, whose resistor is the loads' res_xhigh_po, biases every other tail, so the gain stays within 46.97 dB to 57.93 dB over the 36 points and both input levels. It has no layout yet. `signoff run signoff/postamp.toml` judges its gain, bw, flow, noise and acquire rows on the schematic, where they are met at all 36 points, and ends in SIGNOFF OPEN: every other row waits in `signoff/pending` for the eye bench, the layout or the receiver. The design and the figures are in `doc/postamp.rst`.

## Set-up and use

On a fresh machine with the chip tools (ngspice, Magic, Netgen, KLayout, xschem and the kit under `PDK_ROOT`), two commands do all the set-up:

```
python3 -m pip install -e ".[test]" && make          # builds every cell and view, runs the checks and sign-off
make test                                             # the tests
```

`.ci/run` does both from a clean clone, installs what it uses, and prints the open items of `signoff/pending` at the end.

| target | what it does |
|---|---|
| `make gds` | draws every cell into `build/cells/NAME.gds` (one cell per file, contacts as array references) and assembles `build/gds/TOP.gds`; writes the schematic netlists into `build/schematic/`, a block of several sheets as `tarps_NAME.spice` with every sheet and one more file for each sheet alone, which LVS reads where the layout draws that sheet |
| `make sym` | rewrites the xschem symbol of every sheet from its pins (the build stops while one is out of date); a block's own symbol, `blocks/NAME/NAME.sym`, names the cell `tarps_NAME` and is netlisted as that one line, so a user's bench includes the block's schematic or extracted netlist beside it |
| `make lef` | LEF abstracts by Magic into `build/lef/` |
| `make views` | copies the rebuilt LEF into `lef/`, where they are committed |
| `make check-files` | every cell file holds exactly one cell and is at most 50,000 bytes |
| `make check-rings` | every guard ring is a closed loop of tap, contacted along its length, wholly under its implant (and an n-well ring's tap wholly in n-well), and tied to a labelled supply pin |
| `make check-centroids` | in every pair listed in `build/pairs.list` (the common-centroid test cell, and the TIA's error pair drawn alone as `tarps_tia_error_pair`, the same cell as the one in the block), the gate-area centroids of the A devices (a source or drain on a net labelled DA) and the B devices (DB) lie less than 5 nm apart in x and in y, dummies left out |
| `make check-resistors` | `signoff extract` of every cell in `RESISTOR_CELLS` (the gain stage and the TIA), then every res_xhigh_po and res_generic_m1 of each extracted netlist against the schematic's: the same end nets, and width, length and segment count within 1 % |
| `make wiring` | `signoff extract` of `CELL`, then the parasitic capacitance on each of `NETS` and on the whole cell, as `wiring_fF NET = value` |
| `make floorplan` | a PNG of `CELL`'s main layers, 800 pixels wide, in `build/floorplan/CELL.png` |
| `make doc/tia_layout.png` | the design note's picture of the TIA, with the regions that its layout scripts name |
| `python3 -m tarps.study POINT ...` | the TIA's schematic with the signal path swapped for its extraction (`make extract CELL=tarps_tia_signal` first), against the plain schematic: ac, stb and the tc bench's stb at each point (`"ss_rhigh temp=0 vdd=1.65"`), the noise bench with `--benches noise`, pwd and tc_pwd (pwd with the coefficient restored) likewise, and `--without NET` to take a net's wiring out. `--netlist FILE` runs one netlist as it stands, such as the whole extracted block. A point may pair a process with res and cap corners of its own (`"ss res=high cap=low temp=0 vdd=1.35"`), and commas list values (`"ss,ff res=high cap=low temp=0,85 vdd=1.35,1.65"`). Each figure is judged against its row's limit, and `--rst FILE` writes them as a table; outside CI |
| `make eye` | the pwd bench on the extracted block at 20 uA to 2 mA, at tt and at ff_rhigh, 1.35 V, 85 C, and the attack from the dark to 1 mA data at both (`python3 -m tarps.eye`), into `build/eye/`; `make doc/tia_eye_tt.png doc/tia_eye_ff_rhigh.png` then draws the 1 mA eyes; outside CI |
| `make crossing` | the crossing study of `doc/tia.rst` on the extracted block, into `build/crossing/`; outside CI (its 212 runs took 3132 s of ngspice CPU on the build of 35d79f6, on a shared machine) |
| `make crossing-check` | stb and tc_stb on the extracted block at the crossing study's weakest points (`CROSSING_BINDING`, the slow corners with high resistors and low capacitors at 1.65 V and 0 C, where a phase margin under 45 deg fails it, and `CROSSING_COLD`, three slow points at 1.65 V and -40 C, which are printed); in CI |
| `make sizing` | reruns `tarps.sizing`, rewrites `blocks/tia/params.toml` and prints each sizing check (exits 1 while one fails) |
| `make signoff` | `signoff run` on `signoff/primitives.toml`, `signoff/tia.toml` and `signoff/postamp.toml` |
| `make postamp-sizing` | reruns the post-amplifier's sizing (`python3 -m blocks.postamp.sizing`), rewrites `blocks/postamp/params.toml` and prints the gain at every point and both vcm with each stage's gm R, the reference after each power-up, and each check at all 36 points with the hand figures beside the benches' (exits 1 while one fails); outside CI, about 15 CPU minutes |
| `make postamp-eyecost` | one PRBS7 eye run of the post-amplifier's schematic at tt (two periods, 40 steps a UI) and its CPU time; outside CI |
| `make bench-sheet` | the TIA's ac bench drawn in xschem around its symbol (`benches/tia/tia_ac.sch`), netlisted and run on the extracted block, against the plain ac deck; exits 1 unless zt and bw agree within 1 % |
| `make va` | compiles the TIA's Verilog-A model (`blocks/tia/tia.va`) with OpenVAF into `build/va/tia.osdi` |
| `make compare` | the curves of the extracted TIA and of its model at tt, 1.5 V, 27 C (`python3 -m blocks.tia.characterise`, into `build/characterise/`), then transimpedance, bandwidth, integrated noise and AGC onset of the two side by side; exits 1 unless they agree within 10 %, 20 %, 20 % and 25 % |
| `make model` | rewrites the model's parameters and tables, `blocks/tia/tia_model.vams`, from the last sign-off run's values at tt and the extracted block's curves (`python3 -m blocks.tia.model`) |
| `make datasheet` | `doc/datasheet/tarps_tia.rst` and its plots from the last sign-off run's report and table and the curves of `make compare`; a missing or garbled report fails it |
| `make test` | pytest |

The wiring report and the floorplan read one cell, `CELL` (by default `tarps_tia`), extracted with the signoff configuration `CONFIG` (`tia`), and the wiring report lists the nets in `NETS` (`in n1 n2 n3 fsrc out`). The gain stage takes `make wiring CONFIG=primitives CELL=tarps_tia_stage NETS="in out"`.

Signoff's LVS does not compare resistor bodies, so the resistor check does. Magic writes one body for each segment, with its ends in either order, so on both sides bodies of one kind and width in series, joined through a net that no port and no other device touches, count as one resistor. Resistors are then paired by kind and end nets, and resistors on the same two nets by their figures, whatever their order in the netlists. A schematic resistor must therefore be written as one line for each segment, as `tarps_test_res_4k` is. An instance of a subcircuit that the same file defines is read flat, its elements named `xsig.XRF` and its inner nets `xsig_n1`, as Magic names the nets of a flattened cell, so the check reads the TIA's hierarchical schematic against the extraction of the whole block. The wiring report counts Magic's plain capacitors, a coupling one on both its nets, and folds the pieces of a net (`in__label0xt3`) into the net. A name also finds a net inside an instance (`n1` finds `x1_n1`), and a name that could mean two nets is refused. Its total equals signoff's figure `CELL.wiring_fF` (29.85 fF for the stage).

## Devices

Each generator returns a cell and its ports (boxes in nm, and under `metal` the layer of each where it is not fixed), and refuses a parameter out of range with an error that names it. Magic extracts each one as the kit's device, which `signoff`'s LVS confirms on the test cells in `cells/cells.py`.

| generator | parameters | limits | Magic extracts |
|---|---|---|---|
| `mos.nfet_01v8_lvt(lib, w, l, fingers, gate)` | w per finger and l in um, fingers, gate bar `top`, `bottom` or `both` | w at least 0.42 um, l at least 0.15 um | `sky130_fd_pr__nfet_01v8_lvt` (diff, poly, nsdm, lvtn) |
| `mos.pfet_01v8(lib, w, l, fingers, gate)` | as above, in an n-well that the caller ties (`rings.nwell_ring`) | w at least 0.42 um, l at least 0.15 um | `sky130_fd_pr__pfet_01v8` (diff, poly, psdm, nwell) |
| `mos.nfet_03v3_nvt(lib, w, l, fingers, gate)` | as above | w at least 0.42 um, l from 0.5 um to 0.9 um (the model bins) | `sky130_fd_pr__nfet_03v3_nvt` (diff, poly, nsdm, lvtn, hvi, lvid) |
| `resistors.res_xhigh_po(lib, w, l, segments)` | body width, body length per segment in um, segments in series | w one of 0.35, 0.69, 1.41, 2.85, 5.73 um, l at least 0.5 um | `sky130_fd_pr__res_xhigh_po_W` for each segment |
| `resistors.res_generic_m1(lib, w, l)` | body width and length in um, with 0.32 um met1 ends | w and l at least 0.14 um (m1.1) | `sky130_fd_pr__res_generic_m1` |
| `pairs.interdigitated(lib, kind, w, l, fingers)` | a MOS kind above; A and B in one row, units of two fingers around a drain in the order A, B, A, B, a dummy finger at each end (source and drain on S, gate on GA at the left and GB at the right); ports da, db (met2 buses below and above), ga, gb (met1 straps), s (met3 plate) | `fingers` per device, even | the two devices, and the dummies, which the schematic lists |
| `pairs.common_centroid(lib, kind, w, l, fingers)` | two rows, ABBA below and BAAB above, the same units and dummies; A's gate centroid is B's; ports as above, A's connectors on the left and B's on the right | `fingers` per device, a multiple of 4 (a multiple of 8 also makes the cell turned 180 degrees equal to itself with A and B exchanged) | as above |
| `capacitors.cap_mim_m3_1(lib, w, l)` | capm width and length in um, met3 bottom plate, met4 top plate through via3 | w and l at least 1 um (capm.1), long side at most 20 times the short one (capm.6) | `sky130_fd_pr__cap_mim_m3_1`, top plate first |

Every size is on the 5 nm grid. The three MOS devices share one drawing. A gate bar on the source side joins the fingers under a met1 strap, so only source metal crosses it. Sources climb to a met2 plate that covers the device up to 0.3 um short of the drains' met1. Each drain carries met1 only over the 1 um of its column next to the drain bus, and li carries the rest, which keeps drain and source metal apart. A source shared by two fingers gets two licon columns, 180 nm apart, because Magic merges licons closer than 175 nm into one contact and then counts only the column beside each gate. A finger too narrow for three licons a column gets the same pair at both ends of its row. With these rules each test device lies within 5 % of the kit's model (`doc/primitives.rst` gives the figures).

## Guard rings

Each ring is a closed loop of tap around an inner box, contacted all round and strapped on li and met1. Its four met1 sides are returned as ports, and a supply pin is labelled on one of them by the cell that places it.

| generator | ring | tied to |
|---|---|---|
| `rings.ptap_ring(lib, inner, width=0.29)` | p-tap under psdm | a vss-named pin (VSS, GND, VGND, VNB) |
| `rings.nwell_ring(lib, inner, width=0.29, margin=None)` | n-tap under nsdm, in one n-well box that covers the ring and the whole inner box, so a pfet drawn inside uses it. `margin` is the n-well past the tap, at least and by default 0.18 um (difftap.10) | a vdd-named pin (VDD, VPWR, VPB) |
| `rings.dnwell_island(lib, inner, width=0.29, ntap_width=0.29)` | a p-tap ring for the isolated p-well around inner, and outside it an n-well ring with an n-tap ring on the deep n-well's edge; the n-well reaches 0.4 um past the deep n-well (nwell.5), which reaches 1.03 um into the ring (nwell.6) | p-tap ring to a vss-named pin, n-tap ring to a vdd-named pin |
| `rings.ptap_strip(lib, length, width=0.29)` | a straight p-tap strip under psdm, contacted on li and met1, for a block wider than 15 um across, where Magic's LU.2 wants a tap nearer to each n-diffusion than the ring is | the caller's vss wiring |

The inner box must be at least 0.63 um across, because the implant reaches 0.125 um into it from each side and the hole it leaves must be 0.38 um wide (nsd.2). A ring narrower than 0.29 um, or any size off the 5 nm grid, is refused. The ring check finds rings by their cell names (`tarps_ring_ptap_`, `tarps_ring_nwell_`), so it does not read the strips (`tarps_strip_ptap_`).

A block's own wiring uses `tarps.route`: `stack(lib, cell, box, low, high)` puts the same box on every metal from `low` to `high` (met1 to met4) with as many cuts as fit inside the larger enclosure of each pair, and `wire(lib, cell, layer, points, width)` draws a Manhattan path whose segments run half a width past their ends, so corners are filled. Both refuse a box or wire under the layer's width or area, and anything off the grid.

## Sign-off

The project needs the `signoff` command on the machine. It judges DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction, LEF, the specification table and the planted faults. We write no checks of our own for any of these. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

The specification's limits are locked. `signoff/primitives.limits.toml` and `signoff/tia.limits.toml` are unchanged copies of the locked files, and `signoff/pending` may only narrow the locked list of open items or add rows whose reason starts with `tool:`.

## Layout of the repository

| path | holds |
|---|---|
| `tarps/` | tech table, cell writer, device and ring generators, test cells, schematic netlister and symbol writer, own checks, kit model header, res_xhigh_po temperature rescale and noise restore, TIA sizing, loop probe, TIA bench code, the finder of the TIA's inner nets (`tarps/nets.py`) and line plots drawn through KLayout (`tarps/plot.py`) |
| `cells/cells.py` | the list of primitive test cells; their layouts and schematics are both made from it, with the guard ring that each generator's entry in `tarps/testcells.py` names (`tarps_test_nfet_island` is an nfet_01v8_lvt in a deep n-well island, its body on VNB and the n-well on VDD) |
| `blocks/tia_stage/` | parameter file, xschem schematic and layout script of the gain stage |
| `blocks/tia/` | xschem top sheet of `tarps_tia`, its two sheets `tia_signal.sch` and `tia_control.sch` with their symbols (written by `tarps.symbol`), the parameter file, written by `tarps.sizing`, and the layout script of the signal path (`layout.py`, run as a script it prints the floorplan's regions); the Verilog-A model `tia.va` with its generated parameters `tia_model.vams` and the subcircuit `tia_model.spice` that places it, and the characterisation, comparison, model and datasheet generators (`characterise.py`, `compare.py`, `model.py`, `datasheet.py`) |
| `blocks/postamp/` | xschem top sheet of `tarps_postamp` and its two sheets `postamp_chain.sch` and `postamp_bias.sch` with their symbols, the parameter file written by the sizing code (`sizing.py`), the ac, noise and acquire bench code (`bench.py`) with its readers (`readers.py`), and the CPU measure of one eye run (`eyecost.py`) |
| `xschemrc` | the kit's xschem set-up with `blocks/` added to the symbol path; the netlister uses it, and xschem started in the repository's root reads it |
| `benches/primitives/` | the `devices` deck (each drawn device, extracted, against the kit's model at its drawn size) and the `stage` deck (the gain stage into 100 fF) |
| `benches/postamp/` | the post-amplifier's command-form ac, noise and acquire benches (their code is `blocks/postamp/bench.py`) |
| `benches/tia/` | the TIA's ac, noise and psrr decks, and the command-form stb, tc, noise, agc and pwd benches (their code is `tarps/tiabench.py`, `tarps/agcbench.py` and `tarps/pwdbench.py`), and `tia_ac.sch`, the ac bench drawn in xschem around the block's symbol (`tarps/benchsheet.py` runs it) |
| `signoff/` | configurations, locked limits, open items |
| `lef/` | committed LEF views, generated by `make views` |
| `doc/` | design notes of the primitive library and the TIA, design review table, and the TIA's datasheet in `doc/datasheet/` (written by `make datasheet`) |
| `tests/` | pytest; `tests/cases/` builds test inputs, `tests/faults/` holds the planted faults |

GDS, waveforms and extraction output are never committed.

## Two model gaps in ngspice

ngspice drops the res_xhigh_po body temperature coefficient of the kit (tc1 near -2.5e-3 per kelvin), because the kit writes the body as a voltage-dependent resistance. Every figure that signoff simulates therefore sees the resistors at their 25 C values. At 85 C with low resistors a res_xhigh_po is about 0.72 to 0.74 of its typical value on silicon, and at 0 C with high resistors about 1.22 of it. The TIA's rows are held both ways: the `tc` bench restores the coefficient on a copy of the netlist and runs ac, agc and stb on it, and its figures are the rows zt_tc, bw_tc, pm_tc, idd_tc and onset_tc. The pwd rows and the wide-temperature stretch rows are held as the kit simulates only, and zt_wide fails at 125 C with the coefficient restored. The crossing study (`make crossing`) runs pwd with the coefficient restored at the four worst pwd points and at the crossed and wide-temperature points, outside CI. Its first run found three phase margins under 45 deg with the coefficient restored, which a larger CCX and a wider MCX mended, and `make crossing-check` holds its weakest points in CI (`doc/tia.rst`, Crossing study and Phase margin at the crossings).

For the same reason the body has no thermal noise in ngspice. A res_xhigh_po of 12.6 kohm gave 17.4 uV of output noise from 1 MHz to 100 MHz, the noise of its two heads alone, against 144 uV for a plain 12.6 kohm resistor. The TIA's noise bench is therefore a command (`benches/tia/noise.py`): it puts beside each body a plain resistor with a conductance of minus its value, so the operating point and the response stay as they were while the body's noise comes back (`tarps.tempco.noisy`), and runs the noise deck on that copy. On the TIA at tt, 1.5 V and 27 C, before the AGC loop was drawn, this raised the integrated input noise from 52 nA to 86 nA.

`tarps.tempco` rescales a netlist for one temperature and res corner. It reads tc1, tc2 and tnom of the kit's `resbody` model and the corner's sheet value from the kit's own files, and sets every res_xhigh_po body length so that the body has the kit's resistance at that temperature. The length is scaled about the kit's 0.0592 um trim, since the body is proportional to l - 0.0592. Both xschem's instances and Magic's extracted ones are handled, and a res_xhigh_po line that cannot be read is refused.

```
python3 -m tarps.tempco stage.spice stage_85.spice --temp 85 --res low
```

The deck that runs the result must be at the same temperature and corner (`kit.header`). The heads need no help, because ngspice does apply the `reshead` coefficients (the two heads of a 5.73 um body go from 53.1 ohm at 25 C to 49.3 ohm at 85 C, as the model gives). Note that the kit also sizes the body's capacitance to substrate from l, so at 85 C a rescaled body carries about 5 % less of it than it should.

Our own ngspice runs (`tarps.kit.ngspice`) start with the lines that signoff gives ngspice, `set ngbehavior=hsa` among them, so the sizing code and the benches solve the same way inside and outside signoff. In that mode a DC sweep of the TIA's input lost its way in the AGC's high-impedance nodes, so the AGC states come from a slow transient ramp of the input instead (`doc/tia.rst`, The benches).
