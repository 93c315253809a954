# handoff-readout-cell

A pixel readout cell for a snapshot infrared focal-plane array, on the SKY130 PDK. A capacitive transimpedance amplifier (CTIA) integrates a detector current of 0 to 5 nA on Cint, and a charge-transfer correlated double sampler (CDS) subtracts the reset level and drives the net integration voltage onto a 1 pF column line. Full scale is 0.5 V above VL (0.55 V) at Tint = 100 us. The cell runs from 1.62 to 1.98 V over -40 to 85 C.

The cell is split into a pixel, the unit that an array tiles, and a bias block that an array shares. The readout cell of the specification is one pixel with its own bias, always selected, with its column line as out.

```
                 Sr (phi_r)
              +-----/ -----+
              +-----||-----+  Cint
              |            |                                                       sel
 det ---------+---|-\      |       +----+   R1     S1           C1         +----+   |
                  |  >-----+ vin --| A2 |--/\/\--/ --+-- v1 ---||-- v2 --+--| A3 |--/ --- col
 vref ------------|+/ A1   |       +----+  1 MOhm    |                   |  +----+  row
                           |                         / S3                / S2  (on while sel
                           |                         |                   |      or phi_2)
                           +--/ --+ vh              vl            +----+ |
                             S4   |                         vh ---| A4 |-+
                                  C2                              +----+
                                  |
                                 vref
```

A1 and A4, whose inputs sit at vref, are one leaf (opamp_cascode): a two-stage Miller op-amp in weak inversion with a standard-threshold input pair under lvt cascodes whose gates are on vref, so the pair's drains follow vref rather than vdd. A2 is the same op-amp with an lvt pair and no cascodes (opamp), because it follows the whole signal range. A3 drives the column from its own leaf (opamp_bus) at about three times the current, with its own Cc and nulling resistor. Each input pair sits in an isolated p-well tied to its tail. Tails are weak-inversion units, sinks are strong-inversion units on a filtered gate (vbs), and the bias block makes the tail gate vb from ibias, vbs through about 1 MOhm and 2 pF, and A3's own tail gate vb_bus.

C2's bottom plate is on vref, and the detector's capacitance returns to a detector common at vref, so a ground or supply step between the two samples is common to vin and vh. About 1 MOhm of poly (R1) before S1 sets a 1.5 us pole with C1, which narrows the band in which A1's and A2's noise is sampled and slows the step that S1 puts on v1. A3 is switched on while sel or phi_2 is high, by switches in the drains of its tail and sink, and its output reaches the column line through a row switch that sel closes. A3's feedback is taken before the row switch. The CDS works by charge transfer: A4 holds the reset level that C2 sampled, A2 follows the integrator through R1, and C1 is charged between them. S3 then pulls v1 to VL, so v2 moves to VL plus the net signal and A3 drives it onto the column. Because C1 holds the result while A1 and C2 start the next frame, the cell integrates while it is read.

The cell is drawn in Magic from one Tcl script (layout/readout_cell.tcl). The pixel is 140.9 x 255.5 um (35988 um2) and the bias block 48.0 x 65.1 um (3126 um2), placed side by side in the readout cell (196.9 x 255.5 um, 50294 um2, layout sign-off run of commit 89754b1). C1, C2 and Cint share one array of MIM units in common centroid with a ring of dummies on vref. v2 runs on one metal4 spine from C1's top plates to S2 and A3's input, shielded by lines driven from A3's output, and the lines of vh and det run between vref planes and shields.

![Layout of the readout cell, pixel left and bias right](doc/layout.png)

The picture is drawn by `make layout-png` from the GDS that `make layout` builds.

## Results

The extracted column is the sign-off, `signoff run signoff/readout_cell.toml` at commit 89754b1, on the pixel and the bias extracted flat by Magic (capacitance only), with the op-amp and switch leaves extracted from their own layouts for the noise decks and the model's own noise run. The schematic column is `signoff sim signoff/readout_cell.toml` with every bench and `--schematic` at the same commit, on the xschem leaves and the hand-written netlists, which carry no wiring. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, MIM low), ff_hot (1.98 V, 85 C, MIM low) and ff_cap_high (1.62 V, 85 C, MIM and poly high). Rows with temperatures run each corner at -40 C and 85 C. Each figure is the worst over the corners at which its row is judged, with that corner in parentheses. The datasheet (doc/datasheet.rst) gives minimum, typical and maximum for every row from the same run.

| Row | Limit | Schematic | Status | Extracted | Status |
|---|---|---|---|---|---|
| Full-scale net output, typical (`readout_typical`) | 0.475 to 0.525 V | 0.534 V (tt) | missed | 0.495 V (tt) | met |
| Full-scale net output, corners (`readout_corners`) | 0.40 to 0.60 V | 0.469 to 0.608 V (ss_cold) | missed | 0.438 to 0.559 V | met |
| Dark readout noise, through the transfer matrix (`dark_noise`) | 300 uV | 190 to 257 uV (ff_hot) | met | 189 to 254 uV (ff_hot) | met |
| Nonlinearity (`nonlinearity`) | 0.5 % | 0.011 % (ss_cold) | met | 0.024 % (ff_hot) | met |
| Dark pedestal, mean and 3 sigma of 30 samples at each corner (`dark_pedestal`) | 25 mV | 18.1 to 20.4 mV (ff_hot) | met | 17.1 to 19.0 mV (ff_hot) | met |
| CDS settling to 1 mV (`cds_settling`) | 5 us | 2.77 us (tt, 85 C) | met | 3.03 us (tt, 85 C) | met |
| Phase margin A1, reset and integration (`pm_integrator`), stimulus on vref, so reset reads high (below) | 55 deg | 84.0 deg (ff_hot, 85 C) | met | 83.8 deg (ff_hot, 85 C) | met |
| Phase margin A2 (`pm_signal_buffer`) | 55 deg | 85.2 deg (ff_hot, 85 C) | met | 85.1 deg (ff_hot, 85 C) | met |
| Phase margin A3 on the bus (`pm_output_buffer`) | 55 deg | 67.1 deg (ff_hot, 85 C) | met | 66.1 deg (ff_hot, 85 C) | met |
| Phase margin A4 (`pm_reset_buffer`) | 55 deg | 81.5 deg (ff_hot, 85 C) | met | 81.5 deg (ff_hot, 85 C) | met |
| Hold droop over 1 ms at 85 C (`hold_droop`) | 3 mV | 0.75 mV (ss, 1.62 V, 85 C) | met | 0.51 mV (ss, 1.62 V, 85 C) | met |
| Supply power, bias included (`supply_power`) | 10 uW | 9.27 uW (tt) | met | 9.28 uW (tt) | met |
| Buffer follow error (`buffer_span`) | 2.5 mV | 0.098 mV (ss_cold) | met | 0.099 mV (ss_cold) | met |
| Model against transistors (`model_agreement`) | 1 % | 0.173 % (ff_hot) | met | 0.292 % (ff_hot) | met |
| Dark noise, stretch | 200 uV | 257 uV | missed, stretch | 254 uV | missed, stretch |
| Supply power, stretch | 5 uW | 9.27 uW | missed, stretch | 9.28 uW | missed, stretch |
| Area, stretch | none | | | 35988 um2 pixel, 3126 um2 bias | reported |

The reset state of `pm_integrator` is measured with its stimulus on vref, which also drives C2's bottom plate (joined to vin through S4 in that state) and A1's cascode gates, so its figure reads above the loop's own margin. The row's figures are those of that measurement, not A1's margin in reset.

Cint is drawn 9 percent smaller than its 1.0 pF so that the drawn cell, whose MIM units gain about 28 fF of fringe each and whose v2 carries its wiring, reads near 0.5 V at tt. The schematic has neither, so its full-scale figures read about 8 percent high and miss readout_typical and, at ss_cold, readout_corners. Only the extracted column is signed off. Magic's extraction also counts the metal4 to metal3 overlap between the plates of every MIM unit on top of the device model, 22.3 fF on a 15.65 um unit. `make mim-check` removes it from the extracted pixel and bias and reads 0.517 V at tt against 0.495 V signed off (doc/mim_extraction.rst, commit 519c0a3, which holds the same cell), so the silicon value is taken to lie between the two readings. The item stands in `signoff/pending`.

The sign-off of the cell ends in SIGNOFF OPEN, not PASS, with every row met and one listed miss. The planted dropped digit in the 1x op-amp's nulling resistor was caught by dark_noise before R1 was added, and now moves the budget only to 190.5 to 256.6 uV, because R1 narrows the band in which A2's excess noise is sampled (doc/design_notes.rst). The fault stays in as a miss in `signoff/pending`. The noise row is guarded by a second circuit fault, a slipped decimal point in the Miller capacitor of opamp_cascode, which takes the budget to 376 to 512 uV. The Miller slip of opamp_bus fails pm_output_buffer.

The layout configuration, `signoff run signoff/readout_cell_layout.toml` at the same commit, ends in SIGNOFF PASS: DRC (KLayout deck and Magic full rules, zero errors; antenna rules are not run) and LVS of the pixel, the bias block and the readout cell, and its drawn_readout row at 0.495 V at tt, 0.559 V at ss_cold and 0.559 V at ff_hot. One C1 unit wired to C2's node fails LVS.

The dark noise is a .noise estimate through the transfer matrix, because ngspice has no periodic noise analysis. The package `budget` combines .noise and .ac runs of the extracted leaves (committed decks in `benches/noise/`) by the modularized transfer-matrix method, with each op-amp loaded through its closed-loop output impedance by the switch and capacitor that it drives, A1 carried through each of its two samples, R1 with S1 and S2 onto C1, the row switch onto the column line, and the bias entered once with a signed transfer into each op-amp. The shares of the sign-off run, in uV rms, are:

| Corner | Total | A1 | A3 | R1 | A4 | A2 | Row | S4 | Bias | S3 | S1 | S2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 213 | 140 | 128 | 50 | 48 | 40 | 29 | 28 | 25 | 26 | 5 | 5 |
| ss_cold | 189 | 129 | 109 | 47 | 40 | 32 | 28 | 28 | 21 | 13 | 5 | 5 |
| ff_hot | 254 | 171 | 149 | 58 | 61 | 52 | 29 | 31 | 33 | 17 | 4 | 4 |
| ff_cap_high | 224 | 145 | 140 | 52 | 50 | 41 | 32 | 28 | 26 | 15 | 4 | 4 |

The 255 uV target, which leaves room under the 300 uV limit, is met at every corner, by 1.4 uV at ff_hot.

The direct estimate that the budget replaced gives 211 to 279 uV on the same extracted leaves in the same run (`direct_uv_rms`), higher because it weights A1's whole spectrum on C2 by one CDS factor, and `make tint-sweep` records the two against each other from 200 ns to 100 us (doc/tint_sweep.rst).

The real-number model (`model/readout_cell.sv`) takes Cint, the charge share, the window lead, the buffers' gains and offsets, the dark offset and the droop from block runs at each corner, and the budget's total as its noise. It is compared with the extracted cell at 0, 2.5 and 5 nA. Its self-checking testbench runs in Icarus under pytest.

Other figures, which no row judges. The extracted figures of the frame, pedestal, span, settle, stability and model benches come from the sign-off run above, and those of the supply, wake and startup benches, which no row uses and so the sign-off does not run, from `signoff sim signoff/readout_cell.toml supply wake startup tint tgate_ron` on the extracted cell at the same commit. The schematic column is the schematic run named above. Each range runs over the four corners.

| Figure | Aim | Schematic | Extracted |
|---|---|---|---|
| Dark offset above VL (`frame.dark_offset_mv`) | | 6.7 to 8.2 mV | 10.5 to 12.3 mV |
| Dark frame after a full-scale frame, against one after a dark frame (`frame.dark_after_bright_mv`) | 0.5 mV | -0.01 to 0.03 mV | -0.15 to 0.06 mV |
| Dark frame after a 10 nA and a 50 nA frame, largest change (`frame.dark_after_overload_mv`) | 0.5 mV | 0.04 to 0.16 mV | -0.26 to 0.22 mV |
| Peak of v2 in frames within full scale (`frame.v2_peak_v`) | 1.25 V | 1.21 to 1.31 V (ss_cold) | 1.20 to 1.27 V (ss_cold) |
| Pedestal of a 100 us dark frame, mean and 3 sigma of 30 samples (`pedestal.pedestal_100us_mv`) | 20 mV | 17.9 to 20.2 mV (ff_hot) | 18.9 to 21.1 mV (ff_hot) |
| Sink less tail current, least op-amp, copies beside the cell (`span.sink_margin_min_na`) | | 198 to 235 nA | 197 to 236 nA |
| Rejection of a 20 mV vss step inside the integration (`supply.vss_rejection_db`) | 40 dB | 48.4 to 52.0 dB | 37.3 to 39.9 dB (ss_cold) |
| Rejection of a 50 mV vdd step (`supply.vdd_rejection_db`) | 40 dB | 58.1 to 62.1 dB | 48.8 to 51.3 dB |
| Rejection of a 20 mV vref step, detcom on vref (`supply.vref_rejection_db`) | 40 dB | 47.4 to 51.5 dB | 33.3 to 35.6 dB (ff_hot) |
| Output change over a detcom step alone (`supply.detcom_transfer`) | Cdet/Cint | 0.49 to 0.63 | 0.46 to 0.58 |
| Wake of a sleeping driver onto a column line 0.6 V away, to 1 mV (`wake.wake_us`) | 7 us | 1.76 to 2.88 us | 2.02 to 2.89 us (ff_cap_high) |
| Dip of vbs and vb_bus when one driver sleeps (`wake.vbs_sleep_dip_mv`, `wake.vb_bus_sleep_dip_mv`) | | 19.6 to 23.0 mV, 21.7 to 29.7 mV | 18.8 to 21.9 mV, 22.8 to 30.4 mV |
| Rise of vbs and vb_bus when it wakes (`wake.vbs_rise_mv`, `wake.vb_bus_rise_mv`) | | 20.7 to 24.5 mV, 27.3 to 37.6 mV | 21.5 to 25.3 mV, 28.8 to 39.4 mV |
| Rise of vb when it wakes (`wake.vb_rise_mv`) | | 0.04 to 0.05 mV | 4.0 to 5.4 mV |
| v2 from the end of phi_2 to the settled wake, against an always-selected pixel (`wake.v2_sleep_error_mv`) | | -0.76 to -0.37 mV | -0.64 to -0.46 mV |
| Charge sharing on v2, Cp2 / (C1 + Cp2) (`settle.cp2_share`) | | 0.84 to 1.04 % | 1.13 to 1.39 % |
| A1's integrating time constant with S4 closed (`noise.tau_a1_integrate_us`) | 1.8 us (9 us gap) | 0.99 to 1.69 us | 1.03 to 1.75 us (ff_cap_high) |
| Loop gain one decade below unity gain, least of every state (`stability.t_decade_min_db`) | | 19.5 dB | 19.4 dB (ff_cap_high, -40 C) |
| Gain margin, least of every state (`stability.gain_margin_min_db`) | | 10.7 dB | 12.0 dB (ff_cap_high, -40 C) |
| Window lead of A2 and R1 (`model.model_lead_us`) | | 2.0 to 3.1 us | 2.15 to 3.30 us (ff_cap_high) |

Runs recorded by make targets, on the extracted cell unless the row says otherwise. Commit 519c0a3 holds the same cell and benches as 89754b1 except the model's parameter deck, and add3bc7 the same except the headroom figures.

| Target | Figure | Result |
|---|---|---|
| `make mismatch` (100 samples at each corner, 519c0a3) | mean plus 3 sigma of both pedestals, and each op-amp's sink less tail at mean less 4 sigma | 10 us pedestal 18.6 to 20.8 mV and 100 us pedestal 20.5 to 22.8 mV at mean plus 3 sigma (ff_hot worst); sink less tail at mean less 4 sigma at least 98.7 nA (A2, ss_cold), lowest sample 150.6 nA (doc/mismatch.rst) |
| `make crossings` (add3bc7) | every row's figure at ss with MIM high (1.62 V, -40 C), ff at 1.62 V and 85 C with MIM low, and passives against transistors both ways | none of 54 entries missed; least phase margin 65.8 deg (A3, ff at 1.62 V and 85 C with MIM low), settling at most 2.88 us (the same corner), full scale 0.438 to 0.561 V, least Vds less Vdsat over the span 67.6 mV (schematic, ff_cap_high) against 50 mV (doc/crossings.rst) |
| `make ron-check` (89754b1) | switch on-resistance over 0.5 to 1.2 V, and off-leakage | at most 37.6 kOhm at ss_cold, 10.1 kOhm at tt, 9.5 kOhm at ff_cap_high, 4.4 kOhm at ff_hot; leakage at most 0.98 pA (ff_cap_high) |
| `make tint-check` (tt, 89754b1) | net output of a 5 nA frame against I Tint / 1 pF | 0.069 at Tint 1 us, 0.750 at 10 us, 0.990 at 100 us; R1 and A2 delay v1 by about 2.5 us, which a short Tint loses |
| `make startup` (four corners, 89754b1) | dark frames from power-up, every node at 0 V and vdd ramped over 10 us | first frame 0.55 to 1.31 V high; within 1 mV from the second frame at every corner; v2 at most 1.86 V (ff_hot) |
| `make tint-sweep` (tt, schematic, 519c0a3) | budget against the direct estimate, Tint 200 ns to 100 us | the direct estimate 10 to 19 percent higher from 0.8 to 100 us (doc/tint_sweep.rst) |
| `make c1-sweep` (tt, 519c0a3) | budget over C1 = C2 with Cint at 1 pF | 289 uV at 0.25 pF falling to 211 uV at the drawn 1.5 pF (doc/c1_sweep.rst) |
| `make mim-check` (tt, 519c0a3) | MIM plate overlap on a lone unit, and the frame without it | 22.3 fF on a 15.65 um unit, 20.3 fF on a 14.9 um unit; 0.517 V full scale without it (doc/mim_extraction.rst) |
| `make cpu-times` (tt, 89754b1) | CPU seconds of each bench, user and system, with other runs sharing the machine | frame 28.2, transfer 39.2, pedestal 250.7 (30 samples), settle 16.0, stability 13.2, hold 59.1, span 65.7, startup 24.6, supply 37.3, wake 15.0, noise 14.3, model 40.8 |

![Dark, dark, full-scale, dark, 10 nA, dark, 50 nA and dark frames at tt](doc/frame_tt.png)

The plot is made by `make frame` from the frame bench at tt on the extracted cell (commit eed94ff).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | |
| det | input | held at vref | detector current into the cell, with its 0.5 pF shunt on a detector common at vref |
| vref | input | 1.15 V | integrator reference, reset level, C2's bottom plate and the cascode gates of A1 and A4 |
| vl | input | 0.55 V | level to which S3 returns v1 |
| ibias | input | 100 nA into the pin | sole bias, mirrored to every op-amp |
| phi_r, phi_1, phi_2, phi_3, phi_4 | input | 0 or vdd | switch phases, active high |
| out | output | 0.55 to about 1.1 V | VL plus the net integration voltage, on the column line |

The pixel (cells/pixel.spice) has the ports vdd, vss, det, vref, vl, the bias lines vb, vbs and vb_bus, the five phases, sel and col. Its driver is on while sel or phi_2 is high, and sel also closes its row switch onto col. The readout cell ties sel to vdd and names col out.

## Timing

Tint runs from the fall of phi_4 to the fall of phi_2. Times are from the start of a 129 us frame with Tint = 100 us. Each phase is driven through 1 kOhm with 5 ns edges in every testbench.

| Phase | Rises | Falls | Purpose |
|---|---|---|---|
| phi_r (Sr) | 0 | 17 us | reset of Cint, long enough for A1 to leave its rail after an overload |
| phi_4 (S4) | 0 | 26 us | C2 samples the reset level, more than 5 time constants of A1's integrating loop after Sr opens |
| phi_3 (S3) | 127 us | 110 us of the next frame | charge transfer and hold; out is valid 5 us after phi_3 rises |
| phi_2 (S2) | 110.5 us | 126 us | end of Tint |
| phi_1 (S1) | 111 us | 126.5 us | |

phi_3 falls first, then phi_2 rises, then phi_1, 0.5 us apart, so A4 holds v2 before S1 moves v1. For a shorter Tint the sample phases move with the end of Tint and start no earlier than 1 us into the frame (benches/phases.spice).

## Use

The main job builds the netlists from the schematics and the layout from its script, and runs the frame bench at tt on the extracted cell, with the plot above. It takes about 30 s on a fresh clone (31.7 s of wall time at commit a0c31b4):

```
make frame
```

The tests build the netlists and the layout from source, run the measurement tests, run both sign-off configurations whole and print the open items. They take about 5 minutes on 8 cores (`.ci/run` on a clean clone with an empty HOME took 280 s at commit 0e7cf38, 379 tests and both sign-off runs):

```
make test
```

Prerequisites:

- Python 3.11 or later (the sign-off tables are read with tomllib), with numpy, scipy, matplotlib and pytest;
- `signoff`, the project's sign-off tool, on the PATH. Only a last line of SIGNOFF PASS is signed off;
- ngspice, xschem, Magic, Netgen, KLayout and Icarus Verilog;
- the SKY130 PDK under `PDK_ROOT`.

`.ci/run` installs the Python packages and Icarus Verilog where they are missing and then runs `make test`. `signoff/pending` lists what is still open, each item with its best figure.

The noise budget also runs on its own, from a parameter table or from the sources that a noise run saved:

```
python3 -m budget --table tests/cases/published_table.toml --cint 1p --c1 1.5p --tint 100u
```

## Files

| Path | Contents |
|---|---|
| `xschem/opamp.sch`, `xschem/opamp_cascode.sch`, `xschem/opamp_bus.sch`, `xschem/tgate.sch` | A2's op-amp, the cascoded op-amp of A1 and A4, the column driver and the transmission gate, netlisted into `build/xschem/` |
| `cells/pixel.spice`, `cells/readout_bias.spice`, `cells/readout_cell.spice` | the pixel, its bias block, and the readout cell that joins them |
| `layout/readout_cell.tcl`, `layout/layout.mk` | the Magic script that draws every cell, and its make rules (`make layout`, `make layout-png`) |
| `benches/` | the ngspice decks, the phase and fixture includes, the figures scripts `post.py` and `post_pixel.py`, the noise and model benches with their decks in `benches/noise/` and `benches/model/` |
| `budget/` | the transfer-matrix noise budget, its deck runner and the direct estimate |
| `model/` | the real-number SystemVerilog model and its self-checking testbench |
| `readout/` | measurement and model-fitting code |
| `tools/` | the runners and table generators behind the make targets |
| `signoff/` | the sign-off configurations (the cell, the drawn pixel and bias, the crossings, the noise sweeps), the locked limits and the pending list |
| `tests/` | the tests of everything the project measures, with their cases; `tests/faults/` holds the planted faults, each a patch applied to a copy |
| `doc/datasheet.rst` | the datasheet, with its tables generated from the sign-off run |
| `doc/design_review.rst`, `doc/design_notes.rst` | review faults with their coverage, and design failures with their fixes |
| `doc/crossings.rst`, `doc/mismatch.rst`, `doc/tint_sweep.rst`, `doc/c1_sweep.rst`, `doc/mim_extraction.rst` | tables written by make targets, each naming its run |
