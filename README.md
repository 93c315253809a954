# handoff-readout-cell

A pixel readout cell for a snapshot infrared focal-plane array, on the SKY130 PDK. A capacitive transimpedance amplifier (CTIA) integrates a detector current of 0 to 5 nA on Cint = 1.0 pF, and a charge-transfer correlated double sampler (CDS) subtracts the reset level and drives the net integration voltage onto a 1 pF column bus. Full scale is 0.5 V above VL (0.55 V) at Tint = 100 us. The cell runs from 1.62 to 1.98 V over -40 to 85 C.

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

All four op-amps are one two-stage Miller design biased in weak inversion (input pair gm/Id of 28 at tt and 35 at -40 C), with the nfet_01v8_lvt input pair in an isolated p-well tied to its tail. The CDS works by charge transfer: A4 holds the reset level that C2 sampled, A2 follows the integrator, and C1 is charged between them. S3 then pulls the A2 side of C1 to VL, so the far plate moves to VL plus the net signal and A3 drives it onto the bus. Because C1 holds the result while A1 and C2 start the next frame, the cell integrates while it is read.

## Results

Every figure below is from the schematic netlists (xschem leaves, hand-written cell netlist with estimated wire loads and junction areas), at the worst of the corners the row is judged at, from the sign-off run `signoff run signoff/readout_cell.toml` of 2026-12-22 at this commit unless the run column says otherwise. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, MIM low) and ff_hot (1.98 V, 85 C, MIM low); rows marked "both temps" also run each corner at -40 C and 85 C. Nothing is extracted yet.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Full-scale net output, typical (`readout_typical`) | 0.475 to 0.525 V | 0.489 V | tt | met |
| Full-scale net output, corners (`readout_corners`) | 0.40 to 0.60 V | 0.489 to 0.557 V | ss_cold | met |
| Dark readout noise (`dark_noise`) | 300 uV | 301 to 366 uV, first direct .noise estimate | ff_hot | pending |
| Nonlinearity (`nonlinearity`) | 0.5 % | 0.015 % | tt | met |
| Dark pedestal, mean and 3 sigma of 30 samples (`dark_pedestal`) | 25 mV | -2.3 to 19.5 mV | tt | met |
| CDS settling to 1 mV (`cds_settling`) | 5 us | 3.98 us | tt, 85 C | met |
| Phase margin A1, reset and integration (`pm_integrator`) | 55 deg | 67.8 deg | ff_hot, 85 C | met |
| Phase margin A2 (`pm_signal_buffer`) | 55 deg | 63.5 deg | ff_hot, 85 C | met |
| Phase margin A3 on the bus (`pm_output_buffer`) | 55 deg | 84.6 deg | ss_cold, -40 C | met |
| Phase margin A4 (`pm_reset_buffer`) | 55 deg | 63.6 deg | ff_hot, 85 C | met |
| Hold droop over 1 ms at 85 C (`hold_droop`) | 3 mV | 0.69 mV | ss_cold | met |
| Supply power, bias included (`supply_power`) | 10 uW | 7.61 uW | tt | met |
| Buffer follow error (`buffer_span`) | 2.5 mV | 0.047 mV | ss_cold | met |
| Model against transistors (`model_agreement`) | 1 % | not built | | pending |
| Dark noise, stretch | 200 uV | 366 uV | ff_hot | missed, stretch |
| Supply power, stretch | 5 uW | 7.61 uW | tt | missed, stretch |

The dark-noise figure is a first estimate. It combines leaf .noise runs (A1 integrating with CDS weighting, A2 and A4 sampling onto C1, A3 with S3 holding onto the bus) down to 1 Hz, and counts A3 over its whole band. The transfer-matrix budget that replaces it is not built yet, so the row stays in `signoff/pending`. Its largest terms at ff_hot are A1 (220 uV) and A3 (206 uV).

Other figures from the same run, which no row judges:

| Figure | Value | Where |
|---|---|---|
| Dark offset above VL (`frame.dark_offset_mv`) | 7.3 to 8.8 mV | all corners |
| Dark frame after a full-scale frame, against one after a dark frame (`frame.dark_after_bright_mv`) | 0.20 mV | tt |
| Charge sharing on v2, Cp2 / (C1 + Cp2) (`settle.cp2_share`) | 1.03 to 1.18 % | all corners |
| Least Vds less Vdsat of tail, pair or mirror over the span (`span.margin_min_mv`) | 78 mV (A3 tail at 0.55 V) | ss_cold |
| Input pair gm/Id at vref (`span.gm_id_a1`) | 24.1, 28.4, 35.5 | ff_hot, tt, ss_cold |

Runs recorded by make targets on 2026-12-22, on the schematic netlists:

| Target | Figure | Result |
|---|---|---|
| `make ron-check` | switch on-resistance over 0.5 to 1.2 V | at most 38.0 kOhm at ss_cold, 10.7 kOhm at tt, 4.6 kOhm at ff_hot |
| `make ron-check` | switch off-leakage | 0.32 pA at ff_hot |
| `make tint-check` (tt) | net output of a 5 nA frame against I Tint / Cint | 0.218 at Tint 1 us, 0.856 at 10 us, 0.978 at 100 us |
| `make cpu-times` (tt) | CPU seconds of each bench | frame 5.5, transfer 10.2, pedestal 45.5 (30 samples), settle 5.9, stability 5.9, hold 19.3, span 7.5, noise 3.1 |

The Tint check shows a window about 1.3 us short of the phase edges, because A2 lags the integrator ramp by about 1.2 us and charge sharing on v2 takes 1 percent. The model will take this window from block simulations. A whole `.ci/run` on a clean clone with an empty HOME took 28 s of wall time on 8 cores, the sign-off run included (run of 2026-12-22).

![Dark, dark, full-scale and dark frames at tt](doc/frame_tt.png)

The plot is made by `make frame` from the frame bench at tt (schematic).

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

Tint runs from the fall of phi_4 to the fall of phi_2. With Tint = 100 us, phi_r is high from 0 to 12 us, phi_4 from 0 to 13 us, phi_2 from 98 to 113 us, phi_1 from 98 to 113.5 us, and phi_3 from 114 us until 0.5 us before the next phi_1. The output is valid 5 us after phi_3 rises.

## Use

The main job builds the netlists from the schematics and runs one typical frame, with the plot above:

```
make frame
```

The tests build everything from source, run the measurement tests, run the sign-off whole and print the open items:

```
make test
```

This needs `signoff`, the project's sign-off tool, installed on the PATH, with ngspice, xschem and the SKY130 PDK under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is listed in `signoff/pending`, which is the case now.

## Files

| Path | Contents |
|---|---|
| `xschem/opamp.sch`, `xschem/tgate.sch` | the op-amp and the transmission gate, netlisted into `build/xschem/` |
| `cells/readout_cell.spice` | the cell netlist, with the bias mirror |
| `benches/` | the ngspice decks, the phase and fixture includes, the figures script `post.py` and the noise bench |
| `readout/` | measurement and noise-combining code, tested in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/design_review.rst`, `doc/design_notes.rst` | review faults with their coverage, and design failures with their fixes |
