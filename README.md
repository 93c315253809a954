# handoff-readout-cell

A pixel readout cell for a snapshot infrared focal-plane array, on the SKY130 PDK. A capacitive transimpedance amplifier (CTIA) integrates a detector current of 0 to 5 nA on Cint (0.98 pF at tt as drawn and extracted, fringe included, from the model bench's parameter run in the sign-off of commit f912476), and a charge-transfer correlated double sampler (CDS) subtracts the reset level and drives the net integration voltage onto a 1 pF column bus. Full scale is 0.5 V above VL (0.55 V) at Tint = 100 us. The cell runs from 1.62 to 1.98 V over -40 to 85 C.

```
                 Sr (phi_r)
              +-----/ -----+
              +-----||-----+  Cint
              |            |
 det ---------+---|-\      |       +----+  S1            C1            +----+
                  |  >-----+ vin --| A2 |--/ --+-- v1 ---||--- v2 --+--| A3 |--- out
 vref ------------|+/ A1   |       +----+      |                   |  +----+
                           |                   / S3                / S2
                           |                   |                   |
                           +--/ --+ vh        vl            +----+ |
                             S4   |                   vh ---| A4 |-+
                                  C2                        +----+
                                  |
                                 vss
```

A1, A2 and A4 are one two-stage Miller op-amp (leaf opamp) biased in weak inversion, with the nfet_01v8_lvt input pair in an isolated p-well tied to its tail. A3 drives the bus from its own leaf (opamp_bus) with the same topology at about three times the current and its own Cc and nulling resistor. Every tail is a weak-inversion unit on the ibias gate (vb), and every sink is a strong-inversion unit on a second gate (vbs), which the bias block copies from ibias and filters through about 1 MOhm and 2 pF. The CDS works by charge transfer: A4 holds the reset level that C2 sampled, A2 follows the integrator, and C1 is charged between them. S3 then pulls the A2 side of C1 to VL, so the far plate moves to VL plus the net signal and A3 drives it onto the bus. Because C1 holds the result while A1 and C2 start the next frame, the cell integrates while it is read.

The cell is drawn in Magic from one Tcl script (layout/readout_cell.tcl) and is 138.5 x 245.1 um (33951 um2). C1, C2 and Cint share one array of MIM units in common centroid with a ring of dummies. v2 runs on one metal4 spine from C1's top plates to S2 and A3's input, with shields driven from out, so its wiring adds about 6 fF that A3 does not bootstrap (extracted netlist of the sign-off layout at tt). Metal4 shields in the row gaps of the array, tied to v1 beside C1 and to vss under C2, keep the step of v2 at the start of each sample phase off det and C2's plate.

![Layout of the readout cell](doc/layout.png)

The picture is drawn by `make layout-png` from the GDS that `make layout` builds.

## Results

The extracted column is the sign-off: `signoff run signoff/readout_cell.toml` at commit f912476, on the cell extracted flat by Magic (capacitance only), with the op-amp and switch leaves extracted from their own layouts for the noise decks and the model's block runs. It ends in SIGNOFF PASS. The schematic column is `signoff sim --schematic` on the xschem leaves and the hand-written cell netlist, which carries no wiring: the noise and model benches at commit 7a64dfb, every other bench at commit 7a6db36, which holds the same circuit. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, MIM low), ff_hot (1.98 V, 85 C, MIM low) and ff_cap_high (1.62 V, 85 C, MIM and poly high); rows with temperatures run each corner at -40 C and 85 C. Each figure is the worst over the corners at which its row is judged, with that corner in parentheses. The datasheet (doc/datasheet.rst) gives minimum, typical and maximum for every row from the same run.

| Row | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|
| Full-scale net output, typical (`readout_typical`) | 0.475 to 0.525 V | 0.542 V (tt) | 0.499 V (tt) | met |
| Full-scale net output, corners (`readout_corners`) | 0.40 to 0.60 V | 0.479 to 0.617 V (ss_cold) | 0.445 to 0.562 V | met |
| Dark readout noise, through the transfer matrix (`dark_noise`) | 300 uV | 206 to 280 uV (ff_hot) | 204 to 275 uV (ff_hot) | met |
| Nonlinearity (`nonlinearity`) | 0.5 % | 0.013 % (ss_cold) | 0.021 % (ff_hot) | met |
| Dark pedestal, mean and 3 sigma of 30 samples (`dark_pedestal`) | 25 mV | -3.2 to 17.5 mV (tt) | -1.9 to 20.5 mV (tt) | met |
| CDS settling to 1 mV (`cds_settling`) | 5 us | 3.31 us (ff_cap_high, 85 C) | 3.42 us (ff_cap_high, 85 C) | met |
| Phase margin A1, reset and integration (`pm_integrator`) | 55 deg | 67.9 deg (ff_hot, -40 C) | 66.2 deg (ff_hot, -40 C) | met |
| Phase margin A2 (`pm_signal_buffer`) | 55 deg | 63.2 deg (ff_hot, -40 C) | 61.9 deg (ff_hot, -40 C) | met |
| Phase margin A3 on the bus (`pm_output_buffer`) | 55 deg | 69.9 deg (ff_hot, 85 C) | 69.0 deg (ff_hot, 85 C) | met |
| Phase margin A4 (`pm_reset_buffer`) | 55 deg | 63.1 deg (ff_hot, -40 C) | 62.2 deg (ff_hot, -40 C) | met |
| Hold droop over 1 ms at 85 C (`hold_droop`) | 3 mV | 0.76 mV (ss_cold) | 0.50 mV (ss_cold) | met |
| Supply power, bias included (`supply_power`) | 10 uW | 8.44 uW (tt) | 8.45 uW (tt) | met |
| Buffer follow error (`buffer_span`) | 2.5 mV | 0.075 mV (ss_cold) | 0.073 mV (ss_cold) | met |
| Model against transistors (`model_agreement`) | 1 % | 0.113 % (tt) | 0.337 % (ff_hot) | met |
| Dark noise, stretch | 200 uV | 280 uV | 275 uV | missed, stretch |
| Supply power, stretch | 5 uW | 8.44 uW | 8.45 uW | missed, stretch |
| Area, stretch | none | | 33951 um2 | reported |

Cint is drawn 9 percent smaller than its 1.0 pF so that the drawn cell, whose MIM units gain about 28 fF of fringe each and whose v2 carries its wiring, reads 0.499 V at tt. The schematic has neither, so its full-scale figures read about 8 percent high and miss readout_typical and, at ss_cold, readout_corners. Only the extracted column is signed off. Magic's extraction also counts the metal4 to metal3 overlap between the plates of every MIM unit on top of the device model, 22.3 fF on a lone 0.5 pF unit. `make mim-check` removes it from the extracted cell and reads 0.520 V at tt (doc/mim_extraction.rst), so the silicon value is taken to lie between the two readings. The item stands in `signoff/pending`.

The layout configuration, `signoff run signoff/readout_cell_layout.toml` at the same commit, ends in SIGNOFF PASS: DRC (KLayout deck and Magic full rules, zero errors), LVS, and its drawn_readout row at 0.499 V at tt, 0.562 V at ss_cold and 0.560 V at ff_hot on the extracted cell. The three planted faults are caught: the Miller capacitor of opamp_bus entered at a tenth of its length fails pm_output_buffer, the nulling resistor of the 1x op-amp entered with a dropped digit fails dark_noise (328 uV at ff_hot), and one C1 unit wired to C2's node fails LVS.

The dark noise is a .noise estimate through the transfer matrix, because ngspice has no periodic noise analysis. The package `budget` combines .noise and .ac runs of the extracted leaves (committed decks in `benches/noise/`) by the modularized transfer-matrix method, with each op-amp loaded through its closed-loop output impedance by the switch and capacitor that it drives, A1 carried through each of its two samples, and the bias entered once with a signed transfer into each op-amp. The shares of the sign-off run, in uV rms, are:

| Corner | Total | A1 | A3 | A2 | A4 | S4 | Bias | S1 | S2 | S3 | Sr reset |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 229 | 139 | 130 | 85 | 85 | 27 | 26 | 14 | 14 | 7 | 0.1 |
| ss_cold | 204 | 126 | 113 | 74 | 74 | 27 | 22 | 15 | 15 | 9 | 0.0 |
| ff_hot | 275 | 171 | 150 | 104 | 104 | 31 | 34 | 13 | 13 | 7 | 0.2 |
| ff_cap_high | 240 | 142 | 142 | 88 | 88 | 27 | 27 | 14 | 14 | 8 | 0.4 |

The target of 255 uV, which would leave room under the 300 uV limit, is missed at ff_hot after three recorded attempts (doc/design_notes.rst). The direct estimate that the budget replaced gives 216 to 291 uV on the same extracted leaves in the same run (`direct_uv_rms`), and `make tint-sweep` records the two against each other from 200 ns to 100 us (doc/tint_sweep.rst).

The real-number model (`model/readout_cell.sv`) takes Cint, the charge share, the window lead, the buffers' gains and offsets, the dark offset and the droop from block runs at each corner, and the budget's total as its noise. It is compared with the extracted cell at 0, 2.5 and 5 nA; its largest error in the sign-off run is 0.337 % of full scale (ff_hot, at 5 nA), and its self-checking testbench runs in Icarus under pytest.

Other figures from the same runs, which no row judges:

| Figure | Schematic | Extracted |
|---|---|---|
| Dark offset above VL (`frame.dark_offset_mv`) | 6.6 to 7.9 mV | 12.3 to 14.7 mV |
| Dark frame after a full-scale frame, against one after a dark frame (`frame.dark_after_bright_mv`) | 0.12 to 0.19 mV | -0.09 to 0.03 mV |
| Peak of v2 over a run (`frame.v2_peak_v`) | 1.56 to 1.69 V | 1.51 to 1.58 V |
| Charge sharing on v2, Cp2 / (C1 + Cp2) (`settle.cp2_share`) | 0.86 to 1.05 % | 1.14 to 1.41 % |
| Wiring capacitance on v2 that A3 does not bootstrap (extracted netlist of the same layout at tt) | none | 5.7 fF, 11.1 fF with A3's tail |
| A1's integrating time constant with S4 closed (`stability.tau_a1_integrate_us`) | | 0.90 to 1.53 us (ff_cap_high, 85 C) |
| Loop gain one decade below unity gain, least of every state (`stability.t_decade_min_db`) | | 19.8 dB (ff_cap_high, -40 C) |
| Gain margin, least of every state (`stability.gain_margin_min_db`) | | 18.6 dB (ff_hot, 85 C) |
| Window lead of A2 (`model.model_lead_us`) | | 0.60 to 1.04 us (ff_cap_high) |

Runs recorded by make targets, on the extracted cell unless the row says otherwise. Commits 9168740 and ab9bcb0 hold the same circuit as the sign-off commit, and 9168740 the same layout.

| Target | Figure | Result |
|---|---|---|
| `make crossings` (9168740) | every row's figure at ss with MIM high (1.62 V, -40 C), ff at 1.62 V and 85 C with MIM low, and passives against transistors both ways | none of 54 entries missed; least margin 58.0 deg (A2, ss with passives low), settling at most 3.51 us (ff with passives high), full scale 0.445 to 0.562 V (doc/crossings.rst) |
| `make crossings` (schematic, 9168740) | least Vds less Vdsat of pair, mirror and tail over the span | 86 mV at ss_cold, 99 mV at ff_cap_high, against 50 mV aimed for |
| `make mismatch` (30 samples, tt, 9168740) | mean and sigma of net_fullscale_v, dark_offset_mv and settle_us | 0.4991 V and 0.16 mV, 11.8 mV and 3.7 mV, 2.93 us and 0.24 us (doc/mismatch.rst) |
| `make ron-check` (9168740) | switch on-resistance over 0.5 to 1.2 V, and off-leakage | at most 37.6 kOhm at ss_cold, 10.1 kOhm at tt, 9.5 kOhm at ff_cap_high, 4.4 kOhm at ff_hot; leakage at most 0.98 pA (ff_cap_high) |
| `make tint-check` (tt, 9168740) | net output of a 5 nA frame against I Tint / 1 pF | 0.255 at Tint 1 us, 0.894 at 10 us, 0.998 at 100 us |
| `make startup` (four corners, f912476) | dark frames from power-up, every node at 0 V and vdd ramped over 10 us | first frame 0.35 to 0.87 V high; within 1 mV from the second frame at every corner; v2 at most 1.83 V (ff_hot) |
| `make tint-sweep` (tt, schematic, 61db2aa) | budget against the direct estimate, Tint 200 ns to 100 us | within 6 percent from 3.2 to 100 us (doc/tint_sweep.rst) |
| `make c1-sweep` (tt, 61db2aa) | budget over C1 = C2 with Cint at 1 pF | 312 uV at 0.25 pF falling to 228 uV at the drawn 1.5 pF (doc/c1_sweep.rst) |
| `make mim-check` (tt, f912476) | MIM plate overlap on a lone unit, and the frame without it | 22.3 fF on a 15.65 um unit, 20.3 fF on a 14.9 um unit; 0.520 V full scale without it (doc/mim_extraction.rst) |
| `make cpu-times` (tt, ab9bcb0) | CPU seconds of each bench, user and system, with other runs sharing the machine | frame 28.7, transfer 56.3, pedestal 192.0 (30 samples), settle 21.5, stability 18.9, hold 69.2, span 32.0, startup 31.7, noise 23.1 (with the direct decks), model 52.8 (with its own noise run) |

A whole `.ci/run` on a clean clone with an empty HOME took 230 s of wall time at commit eb69fa8 on 8 cores, with 247 tests and both sign-off runs, each ending in SIGNOFF PASS (run of 2026-12-23).

![Dark, dark, full-scale and dark frames at tt](doc/frame_tt.png)

The plot is made by `make frame` from the frame bench at tt on the extracted cell.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | |
| det | input | held at vref | detector current into the cell, with its 0.5 pF shunt |
| vref | input | 1.15 V | integrator reference and reset level |
| vl | input | 0.55 V | level to which S3 returns v1 |
| ibias | input | 100 nA into the pin | sole bias, mirrored to every op-amp |
| phi_r, phi_1, phi_2, phi_3, phi_4 | input | 0 or vdd | switch phases, active high |
| out | output | 0.55 to about 1.1 V | VL plus the net integration voltage, on the column bus |

Tint runs from the fall of phi_4 to the fall of phi_2. With Tint = 100 us in a 120 us frame, phi_r is high from 0 to 9 us and phi_4 from 0 to 17 us, so A1 has settled Sr's reset for more than 5 time constants when C2 samples. phi_3 falls at 101 us, phi_2 is high from 101.5 to 117 us and phi_1 from 102 to 117.5 us, and phi_3 rises again at 118 us and stays high until 101 us of the next frame. The output is valid 5 us after phi_3 rises. For a shorter Tint the sample phases move with the end of Tint, and start no earlier than 1 us into the frame (benches/phases.spice).

## Use

The main job builds the netlists from the schematics and the layout from its script, and runs one typical frame on the extracted cell, with the plot above:

```
make frame
```

The tests build the netlists and the layout from source, run the measurement tests, run both sign-off configurations whole and print the open items:

```
make test
```

This needs `signoff`, the project's sign-off tool, installed on the PATH, with ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off, and both configurations end in it. `signoff/pending` lists the aims that are still missed, each with its best figure; no row of the specification stands there.

The noise budget also runs on its own, from a parameter table or from the sources that a noise run saved:

```
python3 -m budget --table tests/cases/published_table.toml --cint 1p --c1 1.5p --tint 100u
```

## Files

| Path | Contents |
|---|---|
| `xschem/opamp.sch`, `xschem/opamp_bus.sch`, `xschem/tgate.sch` | the 1x op-amp, the column driver and the transmission gate, netlisted into `build/xschem/` |
| `cells/readout_cell.spice`, `cells/readout_bias.spice` | the cell netlist and its bias block |
| `layout/readout_cell.tcl`, `layout/layout.mk` | the Magic script that draws every cell, and its make rules (`make layout`, `make layout-png`) |
| `benches/` | the ngspice decks, the phase and fixture includes, the figures script `post.py`, the noise and model benches with their decks in `benches/noise/` and `benches/model/` |
| `budget/` | the transfer-matrix noise budget, its deck runner and the direct estimate |
| `model/` | the real-number SystemVerilog model and its self-checking testbench |
| `readout/` | measurement and model-fitting code |
| `tools/` | the runners and table generators behind the make targets |
| `signoff/` | the sign-off configurations (the extracted cell, the drawn cell, the crossings, the noise sweeps), the locked limits and the pending list |
| `tests/` | the tests of everything the project measures, with their cases; `tests/faults/` holds the planted faults, each a patch applied to a copy |
| `doc/datasheet.rst` | the datasheet, with its tables generated from the sign-off run |
| `doc/design_review.rst`, `doc/design_notes.rst` | review faults with their coverage, and design failures with their fixes |
| `doc/crossings.rst`, `doc/mismatch.rst`, `doc/tint_sweep.rst`, `doc/c1_sweep.rst`, `doc/mim_extraction.rst` | tables written by make targets, each naming its run |
