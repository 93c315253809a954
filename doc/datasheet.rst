Readout cell datasheet
======================

The readout cell converts a detector current of 0 to 5 nA into a held voltage on a 1 pF column line, for one pixel of a snapshot infrared focal-plane array on the SKY130 PDK. A capacitive transimpedance amplifier (A1 with Cint and the reset switch Sr) integrates the current for Tint, and a charge-transfer correlated double sampler subtracts the reset level. Full scale is 5 nA for 100 us, a net output of 0.5 V above VL. All four op-amps are two-stage Miller op-amps biased in weak inversion, and every switch is a transmission gate with its own inverter. The cell is a pixel, which an array tiles, and a bias block, which an array shares. The extracted cell draws 9.28 uW at 1.8 V and 27 C. The pixel occupies 140.9 x 255.5 um (35988 um2) and the bias block 48.0 x 65.1 um (3126 um2) (sign-off runs of commit 89754b1).

Operation
---------

Sr holds A1's output vin at vref while phi_r is high. When Sr opens, the detector current integrates on Cint and vin falls by I Tint / Cint. C2 samples the reset level through S4 after A1 has settled Sr's reset step, and A4 holds that level. At the end of Tint, A4 drives v2 through S2 and A2 drives v1 through R1 and S1, so C1 is charged to the difference between the reset level and the integrated level. S2 then opens, which fixes the charge on v2, and S3 pulls v1 to VL. v2 moves to VL plus the net integration voltage, reduced by the charge sharing C1 / (C1 + Cp2), and A3 drives it through the row switch onto the column line. C1 holds the result while A1 and C2 start the next frame, so the cell integrates while it is read.

::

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

A1 and A4, whose inputs sit at vref, are one leaf (opamp_cascode) with a standard-threshold input pair (nfet_01v8, W=20 L=2) under lvt cascodes whose gates are on vref. The pair's drains then follow vref rather than vdd, so the pair's gate-to-drain overlap no longer couples a supply step onto det and vh. A2 is the same op-amp with an nfet_01v8_lvt pair and no cascodes (opamp), because it follows the whole signal range. A3 is its own leaf (opamp_bus) at about three times the current, with its own Miller capacitor and nulling resistor for the column line. Every input pair sits in an isolated p-well tied to its tail. Every tail is a weak-inversion unit and every second-stage sink a strong-inversion unit on a second gate (vbs), which the bias block copies from ibias and filters through about 1 MOhm and 2 pF. The 1x op-amps have three tail units (300 nA) and five sink units (500 nA). A3 takes its tail gate vb_bus from a copy on the same PMOS diode as vbs, so a mismatch of the bias block's input copy moves A3's tail and sink together.

C2's bottom plate is on vref, the level that A1 holds det and vin to, so a step of the cell's ground between the two samples reaches vin and vh alike. The detector's own capacitance must then return to a detector common that moves with vref. R1, about 1 MOhm of res_high_po in four segments, sets a 1.5 us pole with C1, so A1's and A2's wideband noise is sampled through that band and v1 rises slowly enough for A4 to hold v2. A3 is on while sel or phi_2 is high, switched by transmission gates in the drains of its tail and sink, never at their gates. Its feedback is taken at its own output, before the row switch, so a sleeping driver never sees the column line. C1 and C2 are three 15.65 um cap_mim_m3_1 units each (0.499 pF a unit at tt) and Cint two 14.9 um units (0.453 pF a unit), in one common-centroid array.

Ports
-----

The readout cell:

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
     - detector current into the cell, 0 to 5 nA, with its 0.5 pF shunt on a detector common at vref
   * - vref
     - input
     - 1.15 V
     - integrator reference and reset level, C2's bottom plate, the cascode gates of A1 and A4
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
     - VL plus the net integration voltage, on the 1 pF column line

The pixel has the same ports except ibias and out, and these:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vb, vbs, vb_bus
     - input
     - bias gates
     - tail gate of A1, A2 and A4, sink gate of every op-amp, and A3's tail gate, from the bias block
   * - sel
     - input
     - 0 or vdd
     - row select: turns A3 on and closes the row switch
   * - col
     - output
     - 0.55 to about 1.1 V
     - the column line, driven while sel is high

Timing
------

Tint runs from the fall of phi_4 to the fall of phi_2. The charge on v2 is fixed when S2 opens, so the later fall of phi_1 only moves v1. Times below are from the start of a 129 us frame with Tint = 100 us.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises
     - Falls
     - Purpose
   * - phi_r (Sr)
     - 0
     - 17 us
     - reset of Cint, long enough for A1 to leave its rail after an overload
   * - phi_4 (S4)
     - 0
     - 26 us
     - C2 samples the reset level, more than 5 time constants of A1's integrating loop after Sr opens
   * - phi_3 (S3)
     - 127 us
     - 110 us of the next frame
     - charge transfer and hold; out is valid 5 us after phi_3 rises
   * - phi_2 (S2)
     - 110.5 us
     - 126 us
     - end of Tint
   * - phi_1 (S1)
     - 111 us
     - 126.5 us
     -

phi_3 never overlaps phi_1 or phi_2. phi_3 falls first, then phi_2 rises, then phi_1, 0.5 us apart, so that A4 holds v2 before S1 moves v1. For a shorter Tint the sample phases move with the end of Tint and start no earlier than 1 us into the frame. A2 lags the integrator ramp and R1 with C1 lags A2, so the effective window is 2.15 to 3.30 us shorter than Tint (model bench on the extracted cell, ``model_lead_us``, sign-off run of commit 89754b1). At Tint below about 10 us that loss is a large share of the window (``make tint-check``: 0.75 of I Tint / Cint at 10 us, 0.07 at 1 us).

In an array, sel must be low while phi_2 is high, and the driver is on during phi_2 so that its isolated well is driven when S2 fixes v2. Selected 6 us after phi_3 has risen, a sleeping driver takes its column line from 0.6 V away to within 1 mV of its final value in 2.02 to 2.89 us over the corners (``wake`` bench on the extracted pixel, ``signoff sim`` at commit 89754b1).

After power-up the first frame is invalid, because the filtered sink gate vbs starts from 0 V and settles with a time constant of about 7 us. The power-up bench on the extracted cell (every node at 0 V and vdd ramped over 10 us, not judged by a row) reads the first dark frame 0.55 to 1.31 V high over the corners (``make startup`` at commit 89754b1), and every later frame within 1 mV of the settled dark level. v2 reaches 1.86 V during power-up at ff_hot (1.98 V supply).

Electrical characteristics
--------------------------

Every row is judged at the four corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, MIM low), ff_hot (1.98 V, 85 C, MIM low) and ff_cap_high (1.62 V, 85 C, MIM and poly high). Rows with temperatures run each corner at -40 C and 85 C. Typical is the tt value, the first temperature for a row that runs two, and the mean for the pedestal. Figures are untrimmed. The last three rows are stretch rows, which gate nothing.

.. include:: characteristics.rst

The reset state of ``pm_integrator`` is measured with its stimulus on vref, which also drives C2's bottom plate (joined to vin through S4 in that state) and A1's cascode gates, so part of the stimulus reaches A1's output around the amplifier and its figure reads above the loop's own margin. The figures of ``pm_integrator`` above are those of that measurement, not A1's margin in reset.

The dark noise is a .noise estimate through the transfer matrix, because ngspice has no periodic noise analysis and its devices are silent in transient. The pedestal is the mean and 3 sigma of 30 fixed-seed mismatch samples at each corner. The area of the drawn blocks is given under Layout. The 200 uV dark-noise and 5 uW power stretch rows are missed.

The extracted Cint includes the metal4 to metal3 overlap between the plates of each MIM unit, which Magic counts on top of the device model (20.3 fF on each of Cint's two 14.9 um units and 22.3 fF on each 15.65 um unit of C1 and C2, measured on a lone unit). Without it the full-scale output reads about 4 percent higher (0.517 V at tt, ``make mim-check`` at commit 519c0a3, doc/mim_extraction.rst), still inside both readout rows.

Figures that no row judges, on the extracted cell over the four corners (sign-off run of commit 89754b1, and ``signoff sim`` of the supply and wake benches at the same commit):

.. list-table::
   :header-rows: 1

   * - Figure
     - Aim
     - Extracted
   * - Dark offset above VL (``frame.dark_offset_mv``)
     - 
     - 10.5 to 12.3 mV
   * - Dark frame after a full-scale frame, against one after a dark frame (``frame.dark_after_bright_mv``)
     - 0.5 mV
     - -0.15 to 0.06 mV
   * - Dark frame after a 10 nA and a 50 nA frame, largest change (``frame.dark_after_overload_mv``)
     - 0.5 mV
     - -0.26 to 0.22 mV
   * - Peak of v2 in frames within full scale (``frame.v2_peak_v``)
     - 1.25 V
     - 1.20 to 1.27 V
   * - Pedestal of a 100 us dark frame, mean and 3 sigma of 30 samples (``pedestal.pedestal_100us_mv``)
     - 20 mV
     - 18.9 to 21.1 mV
   * - Rejection of a 20 mV vss step inside the integration (``supply.vss_rejection_db``)
     - 40 dB
     - 37.3 to 39.9 dB
   * - Rejection of a 50 mV vdd step (``supply.vdd_rejection_db``)
     - 40 dB
     - 48.8 to 51.3 dB
   * - Rejection of a 20 mV vref step, detcom on vref (``supply.vref_rejection_db``)
     - 40 dB
     - 33.3 to 35.6 dB
   * - Output change over a detcom step alone (``supply.detcom_transfer``)
     - Cdet/Cint
     - 0.46 to 0.58
   * - Wake onto a column line 0.6 V away, to 1 mV (``wake.wake_us``)
     - 7 us
     - 2.02 to 2.89 us
   * - v2 after sleep and wake, against an always-selected pixel (``wake.v2_sleep_error_mv``)
     - 
     - -0.64 to -0.46 mV
   * - Sink less tail current, least op-amp (``span.sink_margin_min_na``)
     - 
     - 197 to 236 nA
   * - Charge sharing on v2, Cp2 / (C1 + Cp2) (``settle.cp2_share``)
     - 
     - 1.13 to 1.39 %


Noise budget
------------

The dark noise follows the modularized transfer-matrix method of Wang, Shi and Xu ("modularized noise analysis method" for a ROIC readout cell, section 4), O(n+1) = H(n+1) (E(n+1) + T(n) {O(n)}), over four stages: the integrator, the two samples, the charge transfer and the output buffer. The package ``budget`` carries each source's complex transfer rather than its power, so that correlated paths add with their signs. A1 is weighted by the difference of its two samples, each through its own network (C2 through S4, and C1 through A2, S1 and S2), Tint apart. The bias block is one source, with a signed transfer into each op-amp, so its noise cancels on C1 where it moves A2 and A4 alike. Each op-amp enters unloaded, by its input-referred density, open-loop gain and closed-loop output impedance, and the budget loads it with the switch and capacitor that it drives. A switch and the op-amp that drives it therefore make one sampled noise.

Source densities come from the committed .noise decks in ``benches/noise/``, which the noise bench runs at each corner on the extracted leaves. R1 enters as a source of its own, from a .noise deck of its four segments, whose density equals 4kTR within 0.01 percent at every corner, and it is carried in series with A2, S1 and S2 around C1, so R1, S1 and S2 leave exactly kT/C1 between them. The row switch enters between A3's output impedance and the column line. Cint in these decks is the drawn device without the array's fringe (0.80 to 1.02 pF over the corners), which gives A1 a slightly higher noise gain than the drawn cell. The bias noise on the tail gate and on the sink gate are added as independent sources. The shares of the sign-off run are:

.. include:: noise_shares.rst

Most of the noise is thermal noise of each op-amp's output stage, which reaches the sampled nodes over the loop bandwidth. A1 and A3 together are about 80 percent of the variance at every corner. The 255 uV design target is met at every corner, by 1.4 uV at ff_hot.

The budget also runs from a parameter table, with each op-amp given by its thermal and flicker coefficients, gain-bandwidth product and DC gain, and each switch by its on and off resistance::

    python3 -m budget --table tests/cases/published_table.toml --cint 1p --c1 1.5p --tint 100u

The table in ``tests/cases`` holds the parameters of the reference (its Table 2), with a 1 MOhm series resistor and the cell's row switch added, for which this command gives 104.7 uV.

With Cint fixed at 1 pF and the three capacitors within 4 pF, C1 = C2 can be at most 1.5 pF, and the noise falls monotonically towards that point, which the cell uses (``make c1-sweep``, doc/c1_sweep.rst).

.. image:: c1_sweep.png

Over Tint, the budget is compared with the direct estimate from .noise runs of the three cell configurations on the schematic leaves at tt (``make tint-sweep``, doc/tint_sweep.rst). The direct estimate reads 10 to 19 percent higher from 0.8 to 100 us, because it weights A1's whole spectrum on C2 by one CDS factor and so leaves out the band that R1 puts on A1's second sample, while the budget takes each sample through its own network.

.. image:: tint_sweep.png

Model
-----

``model/readout_cell.sv`` is a real-number SystemVerilog model with the cell's ports and phases, run in Icarus Verilog (``iverilog -g2012``). It integrates the detector current on Cint, samples vin onto C2 as phi_4 falls, lets A2 lag vin by the window lead, fixes C1's charge as phi_2 falls, and moves v2 by the charge share C1 / (C1 + Cp2) as phi_3 rises. Each buffer applies its own gain and offset, the held value droops at a fixed rate, and a seeded Gaussian sample with the budget's total as its sigma is added once a frame. ``model/readout_cell_tb.sv`` checks it against known answers under pytest.

The model bench takes every parameter from block runs at the corner: the buffers' gains and offsets from DC sweeps of each buffer in place in the extracted cell, and Cint, the charge share, the window lead, the dark offset and the droop from a parameter run of the extracted cell at Tint 20 us, which is not the transient that it is compared with. It then runs the model and the extracted cell on 0, 2.5 and 5 nA at Tint 100 us. Parameters of the sign-off run of commit 89754b1, on the extracted cell:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_cap_high
   * - Cint from the cell's transfer (pF)
     - 0.975
     - 0.864
     - 0.866
     - 1.093
   * - C1 (pF)
     - 1.574
     - 1.393
     - 1.393
     - 1.766
   * - Cp2 / (C1 + Cp2) (%)
     - 1.22
     - 1.39
     - 1.38
     - 1.13
   * - window lead (us)
     - 2.45
     - 2.19
     - 2.15
     - 3.30
   * - dark offset (mV)
     - 10.5
     - 11.4
     - 12.4
     - 10.5
   * - noise sigma (uV)
     - 212.7
     - 188.8
     - 253.5
     - 223.5
   * - transfer error (% of full scale)
     - 0.213
     - 0.211
     - 0.292
     - 0.201

The model reads 0.07 to 0.10 percent of full scale low in the dark and 0.20 to 0.29 percent low at 5 nA, so most of its error is a gain 0.1 to 0.2 percent low. It leaves out the coupling of C2 to vin and v1 in the array, which is why Cint from the transfer is above Cint from the ramp of vin, and it does not model the effect of one frame on the next.

Transfer and frame
------------------

.. image:: transfer_tt.png

The transfer curve is the transfer bench at tt on the extracted cell (11 frames, 0 to 5 nA back to back, run by ``make transfer-plot`` at commit eed94ff).

.. image:: frame_tt.png

Dark, dark, full-scale, dark, 10 nA, dark, 50 nA and dark frames at tt on the extracted cell (``make frame`` at commit eed94ff). An overloaded frame does not reliably read at the rail. The current that flows between the falls of phi_r and phi_4 also lowers the reset level that C2 samples, so the 50 nA frame reads below the 10 nA frame, and a strong enough overload reads back inside the signal range. The dark frame after an overloaded frame reads within 0.3 mV of one after a dark frame.

Layout
------

.. image:: layout.png

The cell is drawn in Magic from one Tcl script with the PDK's device generators. The leaves (opamp, opamp_cascode, opamp_bus and tgate) are cells of their own, the pixel places them around the MIM array, and the bias block is a cell beside it. The readout cell places the two side by side (pixel left, bias right) and joins their bias lines. The pixel is 140.9 x 255.5 um and the bias block 48.0 x 65.1 um, which together take 196.9 x 255.5 um (50294 um2) in the readout cell (layout sign-off run of commit 89754b1, bounding boxes). C1, C2 and Cint share a 5 x 5 array of units in common centroid with a ring of dummies on vref. v2 runs on one metal4 spine from C1's top plates to S2 and A3's input, shielded by lines and a plane driven from A3's output, so its wiring that A3 does not bootstrap stays small (``settle`` prints ``cp2_share``, 1.13 to 1.39 percent on the extracted pixel). The lines of vh and det run between vref planes and shields, the row-gap shields of the array face each unit with its own plate or with vref, and C2's bottom plates join the vref ring. vh keeps 9.1 fF to vss and det 4.2 fF (extracted pixel at tt). Each input pair is a common-centroid quad in its own isolated p-well, with the cascodes of opamp_cascode beside the quad in the same well, and the Miller capacitors are cap_mim_m3_2 over their op-amps. R1's segments lie beside the array. The pixel's bias lines, sel and phi_2 run from edge to edge with their pins on the right edge, and col leaves on the bottom edge. det, vref, vl, phi_r, phi_1, phi_3 and phi_4 are on pins inside the pixel, and the array will need them on its edges. The layout configuration passes DRC (KLayout deck and Magic full rules) and LVS for the pixel, the bias block and the readout cell. Antenna rules are not run.

Open items
----------

The items that stay open are listed in ``signoff/pending`` with their best figures: the rejection of vss and vref steps (37.3 and 33.3 dB at worst against 40 dB), the peak of v2 at the start of the sample phase (1.27 V at ss_cold against vref plus 0.1 V), the pedestal of a 100 us frame (21.1 mV at ff_hot against 20 mV), the MIM overlap counted twice by the extraction, and the planted nulling-resistor fault that the noise row no longer catches. The rest of the list is the array that comes next. Every row of the specification is met on the extracted cell.
