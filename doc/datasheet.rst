Readout cell datasheet
======================

The readout cell converts a detector current of 0 to 5 nA into a held voltage on a 1 pF column bus, for one pixel of a snapshot infrared focal-plane array on the SKY130 PDK. A capacitive transimpedance amplifier (A1 with Cint and the reset switch Sr) integrates the current for Tint, and a charge-transfer correlated double sampler subtracts the reset level. Full scale is 5 nA for 100 us, a net output of 0.5 V above VL. All four op-amps are two-stage Miller op-amps biased in weak inversion, and every switch is a transmission gate with its own inverter. The extracted cell draws 8.45 uW at 1.8 V and 27 C and occupies 138.5 x 245.1 um (33951 um2), both from the sign-off run of commit f912476.

Operation
---------

Sr holds A1's output vin at vref while phi_r is high. When Sr opens, the detector current integrates on Cint and vin falls by I Tint / Cint. C2 samples the reset level through S4 after A1 has settled Sr's reset step, and A4 holds that level. At the end of Tint, A4 drives v2 through S2 and A2 drives v1 through S1, so C1 is charged to the difference between the reset level and the integrated level. S2 then opens, which fixes the charge on v2, and S3 pulls v1 to VL. v2 moves to VL plus the net integration voltage, reduced by the charge sharing C1 / (C1 + Cp2), and A3 drives it onto the column bus. C1 holds the result while A1 and C2 start the next frame, so the cell integrates while it is read.

::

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

A1, A2 and A4 are one op-amp leaf (opamp) with an nfet_01v8_lvt input pair in an isolated p-well tied to its tail. A3 is its own leaf (opamp_bus) at about three times the current, with its own Miller capacitor and nulling resistor for the 1 pF bus. Every tail is a weak-inversion unit on the ibias gate, and every second-stage sink is a strong-inversion unit on a second gate (vbs), which the bias block copies from ibias and filters through about 1 MOhm and 2 pF. Cint, C1 and C2 are 0.5 pF cap_mim_m3_1 units in one common-centroid array.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, 0 V
     -
   * - det
     - input
     - held at vref
     - detector current into the cell, 0 to 5 nA, with its 0.5 pF shunt
   * - vref
     - input
     - 1.15 V
     - integrator reference and reset level
   * - vl
     - input
     - 0.55 V
     - level to which S3 returns v1
   * - ibias
     - input
     - 100 nA into the pin
     - sole bias, mirrored to every op-amp
   * - phi_r, phi_1, phi_2, phi_3, phi_4
     - input
     - 0 or vdd
     - switch phases, active high, driven through 1 kOhm with 5 ns edges in every testbench
   * - out
     - output
     - 0.55 to about 1.1 V
     - VL plus the net integration voltage, on the 1 pF column bus

Timing
------

Tint runs from the fall of phi_4 to the fall of phi_2. The charge on v2 is fixed when S2 opens, so the later fall of phi_1 only moves v1. Times below are from the start of a 120 us frame with Tint = 100 us.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises
     - Falls
     - Purpose
   * - phi_r (Sr)
     - 0
     - 9 us
     - reset of Cint
   * - phi_4 (S4)
     - 0
     - 17 us
     - C2 samples the reset level, more than 5 time constants of A1's integrating loop after Sr opens
   * - phi_3 (S3)
     - 118 us
     - 101 us of the next frame
     - charge transfer and hold; out is valid 5 us after phi_3 rises
   * - phi_2 (S2)
     - 101.5 us
     - 117 us
     - end of Tint
   * - phi_1 (S1)
     - 102 us
     - 117.5 us
     -

phi_3 never overlaps phi_1 or phi_2. phi_3 falls first, then phi_2 rises, then phi_1, 0.5 us apart, so that A4 holds v2 before S1 moves v1. For a shorter Tint the sample phases move with the end of Tint and start no earlier than 1 us into the frame. A2 lags the integrator ramp, so the effective window is 0.6 to 1.0 us shorter than Tint (model bench on the extracted cell, ``model_lead_us``, sign-off run of commit f912476).

After power-up the first frame is invalid, because the filtered sink gate vbs starts from 0 V and settles with a time constant of about 7 us. The power-up bench on the extracted cell (``make startup`` at commit f912476, every node at 0 V and vdd ramped over 10 us, not judged by a row) reads the first dark frame 0.35 to 0.87 V high over the corners, and every later frame within 1 mV of the settled dark level. v2 reaches 1.83 V during power-up at ff_hot (1.98 V supply).

Electrical characteristics
--------------------------

Every row is judged at the four corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, MIM low), ff_hot (1.98 V, 85 C, MIM low) and ff_cap_high (1.62 V, 85 C, MIM and poly high). Rows with temperatures run each corner at -40 C and 85 C. Typical is the tt value, the first temperature for a row that runs two, and the mean for the pedestal. Figures are untrimmed. The last three rows are stretch rows, which gate nothing.

.. include:: characteristics.rst

The dark noise is a .noise estimate through the transfer matrix, because ngspice has no periodic noise analysis and its devices are silent in transient. The pedestal is the mean and 3 sigma of 30 fixed-seed mismatch samples at tt. The area is the bounding box of the drawn cell. The 200 uV dark-noise and 5 uW power stretch rows are missed.

The extracted Cint includes the metal4 to metal3 overlap between the plates of each MIM unit, which Magic counts on top of the device model (20.3 fF on each of Cint's two units, measured on a lone unit). Without it the full-scale output reads about 4 percent higher (0.520 V at tt, ``make mim-check`` at commit f912476, doc/mim_extraction.rst), still inside both readout rows.

Noise budget
------------

The dark noise follows the modularized transfer-matrix method of Wang, Shi and Xu ("modularized noise analysis method" for a ROIC readout cell, section 4), O(n+1) = H(n+1) (E(n+1) + T(n) {O(n)}), over four stages: the integrator, the two samples, the charge transfer and the output buffer. The package ``budget`` carries each source's complex transfer rather than its power, so that correlated paths add with their signs. A1 is weighted by the difference of its two samples, each through its own network (C2 through S4, and C1 through A2, S1 and S2), Tint apart. The bias block is one source, with a signed transfer into each op-amp, so its noise cancels on C1 where it moves A2 and A4 alike. Each op-amp enters unloaded, by its input-referred density, open-loop gain and closed-loop output impedance, and the budget loads it with the switch and capacitor that it drives. A switch and the op-amp that drives it therefore make one sampled noise.

Source densities come from the committed .noise decks in ``benches/noise/``, which the noise bench runs at each corner on the extracted leaves. Cint in these decks is the drawn device without the array's fringe (0.80 to 1.02 pF over the corners), which gives A1 a slightly higher noise gain than the drawn cell. The bias noise on the tail gate and on the sink gate are added as independent sources. The shares of the sign-off run are:

.. include:: noise_shares.rst

Most of the noise is thermal noise of each op-amp's output stage, which reaches the sampled nodes over the loop bandwidth. A1 and A3 together are about 70 percent of the variance at every corner. The 255 uV design target is met at three corners and missed at ff_hot.

The budget also runs from a parameter table, with each op-amp given by its thermal and flicker coefficients, gain-bandwidth product and DC gain, and each switch by its on and off resistance::

    python3 -m budget --table tests/cases/published_table.toml --cint 1p --c1 1.5p --tint 100u

The table in ``tests/cases`` holds the parameters of the reference (its Table 2), for which this command gives 84.4 uV.

With Cint fixed at 1 pF and the three capacitors within 4 pF, C1 = C2 can be at most 1.5 pF, and the noise falls monotonically towards that point, which the cell uses (``make c1-sweep``, doc/c1_sweep.rst).

.. image:: c1_sweep.png

Over Tint, the budget is compared with the direct estimate from .noise runs of the three cell configurations on the schematic leaves at tt (``make tint-sweep``, doc/tint_sweep.rst). The two agree within 6 percent from 3.2 to 100 us. At short Tint the direct estimate is higher, because it weights A1's whole spectrum on C2 by one CDS factor while the budget takes each sample through its own network.

.. image:: tint_sweep.png

Model
-----

``model/readout_cell.sv`` is a real-number SystemVerilog model with the cell's ports and phases, run in Icarus Verilog (``iverilog -g2012``). It integrates the detector current on Cint, samples vin onto C2 as phi_4 falls, lets A2 lag vin by the window lead, fixes C1's charge as phi_2 falls, and moves v2 by the charge share C1 / (C1 + Cp2) as phi_3 rises. Each buffer applies its own gain and offset, the held value droops at a fixed rate, and a seeded Gaussian sample with the budget's total as its sigma is added once a frame. ``model/readout_cell_tb.sv`` checks it against known answers under pytest.

The model bench takes every parameter from block runs at the corner: the buffers' gains and offsets from DC sweeps of each buffer in place in the extracted cell, and Cint, the charge share, the window lead, the dark offset and the droop from a parameter run of the extracted cell at Tint 20 us, which is not the transient that it is compared with. It then runs the model and the extracted cell on 0, 2.5 and 5 nA at Tint 100 us. Parameters of the sign-off run of commit f912476, on the extracted cell:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_cap_high
   * - Cint from the cell's transfer (pF)
     - 0.984
     - 0.874
     - 0.875
     - 1.101
   * - C1 (pF)
     - 1.574
     - 1.393
     - 1.393
     - 1.766
   * - Cp2 / (C1 + Cp2) (%)
     - 1.23
     - 1.40
     - 1.40
     - 1.14
   * - window lead (us)
     - 0.78
     - 0.60
     - 0.81
     - 1.04
   * - dark offset (mV)
     - 12.6
     - 13.8
     - 14.8
     - 12.4
   * - noise sigma (uV)
     - 229.1
     - 203.5
     - 275.0
     - 240.5
   * - transfer error (% of full scale)
     - 0.226
     - 0.253
     - 0.337
     - 0.174

The model reads 0.5 mV low at every point and its gain is 0.1 to 0.25 percent low. Both grew when the row-gap shields were added to the array (the largest error was 0.164 percent in the sign-off run of commit 9149465), and the cause has not been found. The model also leaves out the coupling of C2 to vin and v1 in the array, which is why Cint from the transfer is above Cint from the ramp of vin, and it does not model the effect of one frame on the next.

Transfer and frame
------------------

.. image:: transfer_tt.png

The transfer curve is the transfer bench at tt on the extracted cell (11 frames, 0 to 5 nA back to back, run by ``make transfer-plot`` at commit f912476).

.. image:: frame_tt.png

Dark, dark, full-scale and dark frames at tt on the extracted cell (``make frame`` at commit f912476).

Layout
------

.. image:: layout.png

The cell is drawn in Magic from one Tcl script with the PDK's device generators. The leaves (opamp, opamp_bus, tgate and the bias block) are cells of their own, and the top cell places them around the MIM array. C1, C2 and Cint share a 5 x 5 array of units in common centroid with a ring of dummies. v2 runs on one metal4 spine from C1's top plates to S2 and A3's input, shielded by lines and a plane driven from out, so its wiring adds about 6 fF that A3 does not bootstrap (extracted netlist of this layout at tt). Metal4 shields in the row gaps of the array, tied to v1 beside C1 and to vss under C2, keep the step of v2 at the start of each sample phase off det and C2's plate, so a dark frame after a full-scale one reads within 0.1 mV of one after a dark frame (frame bench on the extracted cell, sign-off run of commit f912476). Each input pair is a common-centroid quad in its own isolated p-well, and the Miller capacitors are cap_mim_m3_2 over their op-amps. The layout configuration passes DRC and LVS.

Open items
----------

The items that stay open are listed in ``signoff/pending`` with their best figures: the 255 uV noise target at ff_hot, the peak of v2 at the start of the sample phase after a bright frame (1.51 to 1.58 V against vref plus 0.1 V), and the MIM overlap counted twice by the extraction. Every row of the specification is met.
