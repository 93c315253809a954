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

The first filter between the sink diode and vbs was four nfet_01v8 (W=0.42 L=20) in series with their gates at vdd, about 2 MOhm carrying no dc current. The operating point of the stability bench then failed at ss_cold in every state (gmin and source stepping both failed), and one such device alone failed the same way. The filter is now about 1 MOhm of res_high_po in four straight segments, which converges at every corner and took the bias term from 80 to 49 uV at ff_hot against no filter (noise bench).

Gain margin read beyond the loop's last pole
--------------------------------------------

Taken from node voltages, T = v(inn) / (v(inp) - v(inn)) rises again above a few MHz, where the input feeds through the pair and Cc to the output, and its phase starts at -180 degrees where the common-mode gain dominates at dc. The first gain-margin figure therefore read -3.2 dB for A2, a follower with 70 degrees of margin. The margin is now searched only between the unity-gain frequency and the least loop gain above it.
