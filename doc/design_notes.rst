Design notes
============

Each entry is a failure met while designing the cell, with its cause and the fix taken. Every figure here comes from schematic simulation, and the bench or testbench that gave it is named beside it.

Switch inverter model warnings
------------------------------

The minimum-size standard-threshold inverter of the switch (L = 0.15 um) made the kit's models print parameter warnings at ss and ff (negative Eta0, A2 above 1). Both inverter devices now use L = 0.18 um, which is clean at every corner.

Switch leakage read through gmin
--------------------------------

ngspice's default gmin of 1e-12 S across every junction roughly doubled the off-leakage read at ff_hot (0.64 pA instead of 0.32 pA, in the ``tgate_ron`` deck run by hand). The ``tgate_ron`` bench lowers gmin to 1e-15 S for its leakage run.

Floating 1x bias net
--------------------

The first bias subcircuit tied the ibias pin to the diode's drain and gate but left the vbn port on no device, so every 1x op-amp had a floating bias gate and the operating point failed. The ibias pin is now the 1x bias net itself.

One parameter for each alterparam
---------------------------------

In the stability deck a single ``alterparam`` line with several assignments changed only the first, so later switch states ran with stale phases and zero test signals. Each parameter now has its own ``alterparam`` line.

Silent xschem failure on unlabelled nets
----------------------------------------

xschem exited with status 10 and no message while inner nets of the op-amp had no label and the pair's bodies sat on a net of their own. Every inner net (mirror, stage1, tail, zero) now carries a label, and the Makefile checks that the netlist holds its ``.subckt`` line.

Tail and sink currents from wide devices
----------------------------------------

Built as width multiples or with nf, the op-amp's tail and sink ran up to 21 percent above their mirror ratio at ss_cold in a standalone follower testbench, because the models shift the threshold with total width. They are now repeated instances of the W=3 L=4 unit that the bias diode also uses.

Nulling resistor at 1/gm of the second stage
--------------------------------------------

With the nulling resistor near 1/gm of M7 (110 kOhm) the 1x follower on 3 pF had 53.6 degrees of margin at ff, -40 C (standalone follower testbench). It is now about 180 kOhm of res_high_po, which puts the zero near the 1x unity-gain frequency.

Second stage at exactly four times the load
-------------------------------------------

An M7 of four times the mirror device (W=24 L=4) removed the systematic offset but cut the margin to 47 degrees at the bus bias through its gate capacitance (standalone follower testbench). It was resized to W=16 L=1.5, which leaves under 1 mV of systematic offset.

Mismatch drawn once for each ngspice run
----------------------------------------

Repeated ``reset`` inside one ngspice run gave no spread, because mismatch is drawn when the deck is read. Mismatch runs are separate processes with their own seeds, which is how the sign-off tool runs the pedestal bench.

Bus bias near 4x and its phase margin
-------------------------------------

A single W=1 bus diode gave A3 about 4.1 times the 1x currents, because of the narrow-width threshold shift. A3's unity-gain frequency then moved above the nulling zero (about 400 kHz), its loop gain stayed near 0 dB up to the mirror pole, and its margin fell to 57 degrees at ss_cold, -40 C (stability bench, sign-off run). The bus diode is now three units in series, which gives 3.2 to 3.5 times and 85 degrees or more, at the cost of settling (4.0 us worst against 3.5 us before, settle bench at all corners).

Bias noise on undecoupled bias nets
-----------------------------------

The first noise estimate found the bias diodes the largest source (about 210 uV at ff_hot, noise bench), because their noise reaches the tail and sink currents above the loop bandwidth. Two 0.5 pF MIM units now decouple each bias net inside the bias subcircuit, which halves that term (112 uV at ff_hot in the sign-off run).

Integrator operating point in the noise bench
---------------------------------------------

With Sr open, leakage through the switch put the integrator's output at 1.53 V in the first noise deck. A 1 MOhm resistor across Cint, open and silent in .noise (ac=1e15, noisy=0), now holds the dark level.

Tint check beyond the integrator's slew rate
--------------------------------------------

The first Tint check put 0.4 pC into every bright frame, so at Tint 1 us the detector drew 400 nA and A1 slewed (0.09 V/us), which read 5 percent of the expected output. The check now uses the 5 nA full-scale current at every Tint, which measures the window rather than the slew rate.

Triode filter on the sink gate
------------------------------

The first filter between the sink diode and vbs was four nfet_01v8 (W=0.42 L=20) in series with their gates at vdd, about 2 MOhm carrying no dc current. The operating point of the stability bench then failed at ss_cold in every state (gmin and source stepping both failed), and one such device alone failed the same way. The filter is now about 1 MOhm of res_high_po in four straight segments, which converges at every corner and took the bias term from 80 to 49 uV at ff_hot against no filter (noise bench on the schematic, run by hand in a copy of commit e7e3e06 with the new bias block).

Gain margin read beyond the loop's last pole
--------------------------------------------

Taken from node voltages, T = v(inn) / (v(inp) - v(inn)) rises again above a few MHz, where the input feeds through the pair and Cc to the output, and its phase starts at -180 degrees where the common-mode gain dominates at dc. The first gain-margin figure therefore read -3.2 dB for A2, a follower with 70 degrees of margin (stability bench on the schematic at ss_cold, run by hand on the working tree after commit e7e3e06). The margin is now searched only between the unity-gain frequency and the least loop gain above it.

Dark noise above its 255 uV target
----------------------------------

The schematic's dark-noise estimate was 301 to 366 uV over the corners, worst at ff_hot, against a target of 255 uV that leaves room for extraction under the 300 uV limit. Most of it is thermal noise of each op-amp's output stage (M7, the sink units and the nulling resistor), which reaches the sampled nodes over the loop bandwidth and, for A3, leaves about kT/C of the 1 pF bus on out whatever Cc is. Three attempts were made, each figure from the noise bench at ff_hot on the schematic, run in working copies between commits e7e3e06 and fac15bf.

1. The sink units moved to their own gate vbs in strong inversion (nfet_01v8 W=0.5 L=20, gm/Id near 10), fed from a sink diode behind a 1 MOhm filter with 2 pF. The bias term fell from 112 to 47 uV. The total was 336 uV, with A1 at 212 and A3, still the 1x leaf at three times its currents, at 193 uV.
2. A3 got its own leaf, opamp_bus, with eight tail units, twelve sink units, Cc of 2.6 pF and Rz of 55 kOhm (gm1 (Rz - 1/gm7) at most 0.26). A3 fell from 193 to 154 uV. Fifteen variants of Rz, Cc, M7 and the mirror stayed between 149 and 167 uV, because M7, the sinks and Rz each leave close to 69 uV on the bus at 85 C.
3. The 1x op-amp got a third tail unit, Cc of 3 pF, a mirror matched in current density to M7 (W=16 L=2 nf=2 against W=32 L=1.5 nf=8) and Rz of 140 kOhm. A1 fell from 212 to 191 uV and A2 and A4 from 117 to 106 uV. Twenty-one variants of pair, mirror, M7, sink count and Rz stayed between 184 and 203 uV for A1, and the lowest of them cost 3 to 7 mV of systematic offset or the headroom at ss_cold.

On the schematic, in the sign-off run of commit fac15bf, the estimate lay between 216 uV (ss_cold) and 293 uV (ff_hot). On the extracted leaves, in the sign-off run of commit 7a6db36, the direct estimate gave 216 to 291 uV. The transfer-matrix budget, which takes each of A1's two samples through its own network and lets the bias cancel on C1, gives 204 to 275 uV in the sign-off run of commit 9149465, so the 300 uV limit is met and the 255 uV target is missed at ff_hot. A lower figure needs a different output stage (class AB, or a cascoded sink with less gm for its current) or more supply current.

A fourth attempt, the series resistor R1 before S1 (next entries), narrowed the band in which A2 and A4 are sampled onto C1 and took them from about 104 uV each to 52 uV (A2) and 61 uV (A4) at ff_hot (sign-off run of commit 89754b1). With the cascoded A1 and A4 the budget is 188.8 to 253.6 uV on the extracted leaves (sign-off run of commit 89754b1), so the 255 uV target is met at every corner, by 1.4 uV at ff_hot.

v2 above the supply at the start of the sample phase
----------------------------------------------------

With phi_1 and phi_2 rising together, S1 lifted v1 from VL to vin while v2 floated, and v2 reached 1.57 V at ss_cold (frame bench on the schematic, first landing). The phases now run phi_3 down, phi_2 up and phi_1 up, 0.5 us apart, so A4 holds v2 when S1 closes. A4 can only sink its 400 nA of sink current, so it pulls v2 back at about 0.3 V/us, and the frame bench still prints v2_peak_v of 1.50 to 1.58 V over the corners on the extracted cell (sign-off run of commit 7a6db36) (the aim was vref plus 0.1 V). A3 leaves its input range for up to 5 us and the bus goes high, but both recover more than 10 us before S3 closes, and no readout row moves.

The peak comes from a dark frame that follows a bright one. When S2 closes, v1 floats up with v2 by vref less the previous output, so the step that S1 then puts on v1 is about the previous signal less the present one (a dark frame after a dark one peaks at 1.195 V at tt). A2 lifts v1 by 0.5 V in about 50 ns, and A4 pulls v2 back at about 0.13 V/us. Three more attempts were made on the extracted netlist of commit 7a64dfb, with devices added to the flat netlist and the frame bench rerun at each corner (runs kept outside the repository):

1. A poly resistor between A2's output and S1 slows the rise of v1. 1.0 MOhm gave 1.361 V at tt, and 2.0 MOhm met the aim at every corner (1.201 to 1.216 V), but the step then no longer settled before S2 opened, so a dark frame after a bright one read up to 12.5 mV high (ff_cap_high) and full scale fell to 0.479 V at tt.
2. Four more sink units on A4's output gave 1.483 to 1.568 V and 0.8 uW more power, because the peak is set by how fast v1 rises.
3. Both together (1 MOhm and the extra sink units) gave 1.220 to 1.234 V at the four corners, with full scale 2 percent lower, dark after bright -0.44 to -1.06 mV, INL 0.109 percent at tt, settling unchanged and every phase margin at ss_cold equal or better. Power at tt rose to 9.25 uW. The resistor alone took the budget at ff_hot from 275 to 241 uV, because it narrows the band of A2 and A4 onto C1.

The third attempt needs the resistor drawn, an A4 of its own with its own leaf and layout, and the budget's entries for both, and it is not in the cell. The aim stayed open with the drawn cell's 1.50 to 1.58 V.

4. The resistor is now drawn (R1, about 1 MOhm before S1), and the 1x op-amps have five sink units for the reasons of the next entries. v2 peaks at 1.20 to 1.27 V on the extracted cell (sign-off run of commit 89754b1), just over the aim at ss_cold (1.270 V) and ff_hot (1.251 V). Four more sink units on A4 alone, as in the third attempt, would need A4 in a leaf of its own and about 0.7 uW more, which would leave less than 0.1 uW of the 10 uW supply_power limit at tt, so they were not added.

Full-scale output low once drawn
--------------------------------

The first extracted cell gave 0.444 V of full-scale output at tt, below the 0.475 V of readout_typical (frame bench on the extraction of the working tree after commit fac15bf). Magic extracts about 28 fF of fringe between the plates of every 0.5 pF MIM unit, which made Cint 1.056 pF, and Cp2 had grown to 3.7 percent of C1. Cint's two units are now drawn at 14.9 um instead of 15.65 um (0.906 pF nominal, about 0.96 pF with the fringe), and v2 is shielded (next entry). The extracted cell gives 0.4997 V at tt (sign-off run of commit 7a6db36). C1 and C2 keep the full unit, since their ratio and not their value sets the transfer.

Charge sharing on the drawn v2
------------------------------

In the first drawn cell the C1 units were joined by long metal4 lines in the array's column gaps, beside det and over the vss dummies, and cp2_share from the settle bench was 3.7 percent on the extraction against 0.9 on the schematic (runs at tt on the working tree after commit fac15bf). The dark pedestal row then failed (mean plus 3 sigma 34.2 mV against 25 mV). The C1 plates now meet on one metal4 spine with metal4 lines beside it and a metal3 plane under it, all on out, which A3 drives as a follower of v2, so that capacitance is bootstrapped. The spine runs straight to S2 and A3's input, and the dummies beside C1 sit on out. cp2_share fell to 1.36 percent at tt and the pedestal to 21.3 mV (sign-off run on the extracted cell, commit 7a6db36). What is left (about 11 fF once the row-gap shields of the next entry were added) is inside A3's pair and between neighbouring plates of the array.

Dark frame after a bright one
-----------------------------

The first drawn cell read a dark frame after a full-scale one 3.3 mV low (frame bench at tt on the extraction of the working tree after commit fac15bf). When S2 closes, v2 steps from the previous frame's output to the reset level, and 6.6 fF from v2 to det put a charge proportional to that step onto Cint in the middle of the next integration. The det line now runs outside the array, away from v2. A residue of -0.6 to -1.0 mV over the corners remained (sign-off run on the extracted cell, commit 7a6db36), against an aim of 0.5 mV.

The residue came from the row gaps of the array, where C1 plates face C2 and Cint plates across 1.7 um and the centre dummy on out faces a C2 plate. The extracted netlist at ff_hot held 1.25 fF from v2 to vh, 0.86 fF from out to vh and 0.45 fF from v2 to det. Removing them one at a time from the netlist moved the figure from -1.01 mV to -0.54, -0.66 and -0.72 mV, and to +0.12 mV with all removed (frame deck at ff_hot, run by hand on the extraction of commit 7a64dfb). A metal4 shield now lies in each of those four gaps, tied to v1 beside C1 and to vss under C2. Coupling to v1 does no harm, because v1 starts every frame at VL and ends it at vin. Tying the shields to the other unit of each gap instead (vss under C2, vin under Cint) met the aim as well but added 2.8 fF to v2 (frame and settle benches in a working copy of commit 7a64dfb).

Planted fault hidden by the layout
----------------------------------

Once the rows ran on the extracted cell, the planted Miller-capacitor slip in opamp_bus's schematic was no longer caught, because the simulated A3 came from the unchanged layout. The slip is now entered in the layout call as well, so both views agree and LVS passes. A dropped digit (W=3 for W=36) opened the connection from Rz to the narrowed plate in the drawing procedure, so the slip is a misplaced decimal point in the length (L=3.6 for L=36). In a stability run on the extraction of a patched copy of commit 92d4752, pm_output_buffer fell to 10.0 degrees at tt and 5.3 degrees at ff_hot.

Sampling network taken as ideal in the noise budget
---------------------------------------------------

The first transfer-matrix budget carried each buffer's output onto C1 through a pole of the two switch resistances alone, as if the buffers were ideal sources, and the sample from A1 onto C2 through S4's resistance alone. It gave 336 uV at ff_hot against the 300 uV limit, with A2 and A4 at 163 uV each where the direct estimate gave 105 uV, and S4 at exactly kT/C2 (noise bench on the extracted leaves, run in a working copy of commit 25bb40f). A follower's closed-loop output impedance is about 126 kOhm at 1 MHz against 19.9 kOhm for S1 and S2 in series, so the real sampling network has a much narrower band. Each op-amp is now described unloaded by its input-referred density, open-loop gain, bias gains and closed-loop output impedance, and the budget loads it by equation (Thevenin). The loaded terms then match the circuit (A2 onto C1 85.6 uV against 85.6 uV from the direct sampler deck at tt), and the budget gives 275 uV at ff_hot (noise bench at commit 905401c).

Model parameters from a short frame
-----------------------------------

The model bench first took the dark offset from frames at Tint 10 us, where S2 and S1 close before S4 opens, so the held reset level is not disturbed as it is at 100 us, and the dark offset read 1.3 mV low (model bench at tt in a working copy of commit 2472f60). Its parameter frames now run at Tint 20 us in 80 us frames, which keeps the phase order of the 100 us frame. The first frame after the operating point also reads about 0.5 mV below a dark frame that follows a dark frame, because v2 starts at 0.90 V, and using it as the dark reference moved Cint by 0.36 percent. The parameter run now starts with a frame that is not read.

Noise fault that moved no figure
--------------------------------

The first slips tried for the planted noise fault were an input pair at a short length and a slip in the bias filter. A pair length of 0.5 um moved the budget at tt only from 269.5 to 270.1 uV, because the noise is almost all thermal, and L = 0.15 um broke the wiring of the drawn op-amp. Bias-filter slips moved it by 2 uV at most, because the bias reaches A2 and A4 alike and cancels on C1 (noise bench at the corners on patched working copies of commit 25bb40f). The planted fault is a dropped digit in the nulling resistor of the 1x op-amp, which takes the budget to 328 uV at ff_hot (noise bench on a patched copy of commit 905401c).

Sinks starved by the bias mirror
--------------------------------

One of the 30 fixed-seed mismatch samples made A2 and A4 oscillate at ss_cold when S1 closed, and the drawn cell's pedestal reached 181 mV at mean plus 3 sigma there. The sample's bias PMOS pair (W=2 L=4) differed by 22 mV in threshold, so vbs fell and each sink unit carried 76 nA instead of 109 nA. A4's four sink units then carried 306 nA against its 302 nA tail, and after S1's kick A4 could not pull its output down before its second stage stalled at the rail. The bias PMOS devices are now W=4 L=8 (32 um2 each, half the threshold sigma), and the 1x op-amps have five sink units, so each op-amp's sink exceeds its tail by 198 to 245 nA on the schematic at the four corners (``span`` bench, ``sink_margin_min_na``, schematic run of commit fc5c19a). Over 100 mismatch samples at each corner of the extracted cell the least margin is 98.7 nA at mean less 4 sigma (A2 at ss_cold) and 150.6 nA in the lowest sample (``make mismatch`` at commit 519c0a3, doc/mismatch.rst). A3 takes its tail gate vb_bus from a copy on the same PMOS diode as vbs, so a mismatch of the input copy moves its tail and sink together. The pedestal row at all four corners is met with 18.1 to 20.4 mV on the schematic (same run) and none of its samples rings. The fix costs about 0.7 uW (9.28 uW at tt on the schematic).

Overload that rails the integrator
----------------------------------

A frame above about 1.8 times full scale rails A1's output. At the next frame start Sr and S4 close together, and at ss_cold A1 was still recovering when Sr opened at 9 us, so C2 sampled vh near 1.48 V and the next dark frame read 48 mV high. phi_r was first held to 13 us and phi_4 to 21 us, which gave 0.14 to 0.37 mV on the schematic (``frame``, ``dark_after_overload_mv``, schematic run of commit fc5c19a) but 1.33 mV at ss_cold on the extracted cell (sign-off run of commit 01752c8). A1 slews its Miller capacitor back from the rail at about 0.1 V/us, and vin was still 0.1 V short when Sr opened at 13 us. The cascoded A1 also settles more slowly, so its integrating time constant reached 1.75 us at ff_cap_high and the 8 us gap to phi_4 was only 4.6 of them. phi_r now stays high until 17 us and phi_4 until 26 us, 5.1 time constants later, in a frame of 129 us that keeps Tint at 100 us.

Ground and reference steps in the CDS
-------------------------------------

C2's bottom plate on vss made the CDS take every ground step between its two samples at 0 dB. With the plate on vref and the detector shunt on a detector common tied to vref, the schematic rejects a vss step by 51 to 54 dB, but a vdd step by only 32 to 34 dB and a vref step by 31 to 33 dB (``supply`` bench, schematic, four corners). Both come from the gate-to-drain overlap of the input pairs (about 10 fF per device) onto drains that follow vdd and stay put when vref moves. A1's overlap kicks det and so vin through Cint, A4's kicks the floating vh, and the two kicks have opposite signs at the output. Four attempts were made, each with the supply bench at the four corners:

1. A narrower pair (W=10 L=4) in the shared op-amp took vdd to 40 to 44 dB but left vref at 37.7 dB at ss_cold and would cost A2 50 mV of tail headroom (supply bench on the schematic, working copies of commit 60029c0).
2. A1 and A4 moved to a leaf of their own, opamp_cascode, with lvt cascodes on the pair's drains whose gates sit on vref. vdd reached 58 to 61 dB and vref 47 to 52 dB, but the lvt pair under the cascodes kept only 38 mV of Vds less Vdsat at ff_cap_high (schematic, working copies of commit 60029c0).
3. As 2 with a standard-threshold pair (nfet_01v8 W=20 L=2), whose higher Vgs leaves the pair 68 to 77 mV of Vds less Vdsat. This is the cell: 52.7, 60.5 and 50.4 dB at tt for vss, vdd and vref on the schematic (schematic run of commit fc5c19a).
4. On the drawn pixel the same figures were 25, 50 and 24 dB at tt, because vh and det faced vss dummies, shields and substrate (51 and 21 fF). The dummy ring, the row-gap shields beside C2 and planes and shields along the vh and det lines are now tied to vref, which leaves 9.1 and 4.2 fF to vss. The row-gap shields between C1 and C2 were then split so that each unit faces its own plate, which took vh's coupling to v1 from 7.8 to 5.0 fF. The extracted cell gives 37.3 to 39.9 dB for vss, 48.8 to 51.3 dB for vdd and 33.3 to 35.6 dB for vref (``signoff sim`` of the supply bench at commit 89754b1). The rest is about 9 fF from vh to vss along A4's input and under the C2 plates, in row gaps that cannot take a vref plane, and 4 fF from det to vss. The vss and vref aims stay open in the pending list.

The cascode costs A1 about 10 uV of dark noise at every corner (the standard-threshold pair), and A1's unity gain falls by 12 to 14 percent.

Noise band narrowed by a series resistor
----------------------------------------

About 1 MOhm of res_high_po between A2 and S1 now sets a 1.5 us pole with C1, so A2's and A1's wideband noise is sampled onto C1 through that band and v1 rises slowly enough for A4 to hold v2. A2 and A4 fell from about 85 to 40 uV each at tt, and the resistor adds about 50 uV of its own, which with S1 and S2 makes exactly kT/C1. The resistor's .noise density equals 4kTR within 0.01 percent at every corner (``noise`` bench, ``r1_thermal_ratio``). The budget on the schematic is 190 to 257 uV (ff_hot) with the cascoded A1 (schematic run of commit fc5c19a), and 188.8 to 253.6 uV on the extracted leaves (sign-off run of commit 89754b1).

The planted dropped digit in the 1x op-amp's nulling resistor moved the budget to 328 uV at ff_hot before the resistor was added, but only to 259 uV after it (noise bench on a patched schematic copy of commit 60029c0 at ff_hot), because A2's excess noise is now sampled through the narrow band. It stays in the sign-off as a listed miss. The noise row is now guarded by a slipped decimal point in the Miller capacitor of opamp_cascode, which gives 512 uV at ff_hot on the schematic and 376 to 512 uV on the extracted leaves (noise bench on patched copies of commit ca5686a, and the fault check of the sign-off run of commit 89754b1). The same slip in the shared op-amp reaches only A2 and gave 261 uV (patched schematic copy of commit ca5686a).

Driver asleep at the end of the sample phase
--------------------------------------------

In an array, A3 sleeps from the fall of phi_2 until its row is selected. When it sleeps, its output rises to vdd and v2 jumps by about 227 mV through A3's input devices, then returns within 1 mV when A3 wakes (``wake`` bench, schematic run of commit 89754b1, tt). Measured against an always-selected pixel from the end of phi_2 to the settled wake, v2 ends 0.37 to 0.76 mV low over the corners (``v2_sleep_error_mv``, schematic run of commit 89754b1), and 0.46 to 0.64 mV low on the extracted pixel. A longer sleep, as in the last row of an array, leaves it about 1 to 1.4 mV high instead (design review G2). The drain switches do not keep the bias gate charge constant either, because A3's tail and sink go from saturation to Vds = 0 when their drains open. For one pixel, vbs dips by 20 to 23 mV and vb_bus by 22 to 30 mV when A3 sleeps, and each rises by 21 to 38 mV when it wakes. The tail gate vb moves by less than 0.05 mV on the schematic, but by 4.0 to 5.4 mV on the extracted pixel, because the sel and phi_2 lines run beside the bias lines from edge to edge (``wake`` bench, ``signoff sim`` at commit 89754b1). In the array sixteen drivers sleep together at the fall of phi_2, so the array's bias block must give the drivers' sinks a line of their own or hold the channel charge another way.

Model step of zero length
-------------------------

The model moved A2's lagging output to vin whenever two events fell in the same time step, because its lag update divided by the elapsed time. With the longer window lead of the series resistor (about 2.3 us) this showed as 0.8 us of false droop in the model testbench (Icarus, working copy of commit 60029c0). The update now leaves the lag unchanged when no time has passed.

Column line creeping on a sleeping driver
-----------------------------------------

A wake bench that left the column line floating from the start read a line that had crept up by 0.14 V at 85 C before sel rose (wake deck on the schematic, working copy of commit bc02c52), because a sleeping A3's output sits near vdd and the open row switch leaks onto the line. The bench now drives the line from a previous row's switch until 0.25 us before sel rises, as an array does.

Run lengths and figures after the retiming
------------------------------------------

Moving the sample phases by 4 and then 9 us broke three measurements, each found when its run failed or printed a wrong figure. The model's parameter deck ended 4 us before its last read at Tint 20 us, so the model bench stopped with "time 0.000212 lies outside the run" (sign-off run of commit 519c0a3, not kept), and it now runs to 216 us. The crossings table printed a headroom margin of -12.3 mV at the ss corners (``make crossings`` at commit 519c0a3), from A4's tail with its input at 0.55 V, which the cascoded A4 never sees because its input stays at vref. The headroom figure now counts only the vref end for A1 and A4, as it did for A1, and the crossings give 67.6 mV at worst (commit add3bc7). The frame plot and the MIM check read the old probe names of the one-level cell, and now take the flattened names of the pixel and correct the pixel's and the bias block's extractions one at a time.

Layout of the pixel
-------------------

Drawing the pixel and its bias as cells of their own met these failures, each found by DRC or LVS and fixed in the script: an upper tail row of opamp_bus left open when its trunk moved, the nwells of the two bias PMOS devices too close (one nwell now spans both), two guard rings sharing a contact line, vb and vbs shorted where their lines ran through A2, a metal3 pad under the col via below minimum area, the readout cell's vdd run started from the pixel's edge pin instead of its rail, and opamp_cascode's vcasc shorted to its tail through metal1 that the gate tabs crossed.

Departures from the architecture
--------------------------------

The cell differs from the architecture in five places, each for a reason given in an entry above.

- A3 takes its three-times bias from unit counts (eight tail and twelve sink units), with its tail on its own line vb_bus as the architecture gives it, from a copy on the same PMOS diode as vbs.
- The 1x op-amp has three tail units (300 nA) rather than two, which keeps A1's integrating loop above 100 kHz with a 3 pF Cc.
- Cint's units are drawn at 14.9 um rather than at the 15.65 um unit of C1 and C2, to make up for the fringe and charge sharing of the drawn cell.
- The planted Miller slip is a misplaced decimal point (about 0.26 pF) entered in both the schematic and the layout script, rather than a dropped digit in the schematic alone.
- A1 and A4 are a leaf of their own (opamp_cascode), with a standard-threshold pair under lvt cascodes on vref, rather than the shared op-amp.
