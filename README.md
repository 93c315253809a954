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

The cell is drawn in Magic from one Tcl script (layout/readout_cell.tcl). The pixel is XX x XX um (XX um2) and the bias block XX x XX um (XX um2), placed side by side in the readout cell (XX um2). C1, C2 and Cint share one array of MIM units in common centroid with a ring of dummies on vref. v2 runs on one metal4 spine from C1's top plates to S2 and A3's input, shielded by lines driven from A3's output, and the lines of vh and det run between vref planes and shields.

![Layout of the readout cell, pixel left and bias right](doc/layout.png)

The picture is drawn by `make layout-png` from the GDS that `make layout` builds.

## Results

The extracted column is the sign-off, `signoff run signoff/readout_cell.toml` at commit XX, on the pixel and the bias extracted flat by Magic (capacitance only), with the op-amp and switch leaves extracted from their own layouts for the noise decks and the model's own noise run. The schematic column is `signoff sim signoff/readout_cell.toml ... --schematic` at commit fc5c19a, which holds the same circuit, on the xschem leaves and the hand-written netlists, which carry no wiring. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, MIM low), ff_hot (1.98 V, 85 C, MIM low) and ff_cap_high (1.62 V, 85 C, MIM and poly high). Rows with temperatures run each corner at -40 C and 85 C. Each figure is the worst over the corners at which its row is judged, with that corner in parentheses. The datasheet (doc/datasheet.rst) gives minimum, typical and maximum for every row from the same run.

XXTABLE

Cint is drawn 9 percent smaller than its 1.0 pF so that the drawn cell, whose MIM units gain about 28 fF of fringe each and whose v2 carries its wiring, reads near 0.5 V at tt. The schematic has neither, so its full-scale figures read about 8 percent high and miss readout_typical and, at ss_cold, readout_corners. Only the extracted column is signed off. Magic's extraction also counts the metal4 to metal3 overlap between the plates of every MIM unit on top of the device model, 22.3 fF on a 15.65 um unit. `make mim-check` removes it from the extracted pixel and bias and reads XX V at tt (doc/mim_extraction.rst), so the silicon value is taken to lie between the two readings. The item stands in `signoff/pending`.

XXVERDICTS

The dark noise is a .noise estimate through the transfer matrix, because ngspice has no periodic noise analysis. The package `budget` combines .noise and .ac runs of the extracted leaves (committed decks in `benches/noise/`) by the modularized transfer-matrix method, with each op-amp loaded through its closed-loop output impedance by the switch and capacitor that it drives, A1 carried through each of its two samples, R1 with S1 and S2 onto C1, the row switch onto the column line, and the bias entered once with a signed transfer into each op-amp. The shares of the sign-off run, in uV rms, are:

XXSHARES

The direct estimate that the budget replaced gives XX uV on the same extracted leaves in the same run (`direct_uv_rms`), and `make tint-sweep` records the two against each other from 200 ns to 100 us (doc/tint_sweep.rst).

The real-number model (`model/readout_cell.sv`) takes Cint, the charge share, the window lead, the buffers' gains and offsets, the dark offset and the droop from block runs at each corner, and the budget's total as its noise. It is compared with the extracted cell at 0, 2.5 and 5 nA. Its self-checking testbench runs in Icarus under pytest.

Other figures, which no row judges. The extracted figures of the frame, pedestal, span, settle, stability and model benches come from the sign-off run above, and those of the supply, wake and startup benches, which no row uses and so the sign-off does not run, from `signoff sim signoff/readout_cell.toml supply wake startup tint tgate_ron` on the extracted cell at commit XX.

XXOTHER

Runs recorded by make targets, on the extracted cell unless the row says otherwise, at commit XX.

XXTARGETS

![Dark, dark, full-scale, dark, 10 nA, dark, 50 nA and dark frames at tt](doc/frame_tt.png)

The plot is made by `make frame` from the frame bench at tt on the extracted cell.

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

The main job builds the netlists from the schematics and the layout from its script, and runs the frame bench at tt on the extracted cell, with the plot above. It takes about XX minutes on one core:

```
make frame
```

The tests build the netlists and the layout from source, run the measurement tests, run both sign-off configurations whole and print the open items. They take about XX minutes on 8 cores:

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
