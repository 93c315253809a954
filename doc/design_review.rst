Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. Each fault below was shown with a failing case worked by hand. A second reading of the plan added B1, a review of the first schematic cell added C1 to C9, and a review of the drawn cell's departures from the architecture added D1 to D4. A review of the drawn cell at corners and mismatch samples that no bench had run added E1 to E4, and a review of the array plan added F1, F2 and F4, which the pixel must answer (F3 belongs to the array). The repairs changed the architecture (the cascoded A1 and A4, the 129 us frame, R1 and the pixel's sleeping driver), and one fresh reviewer, given the requirements and the plan as built, added G1 to G3 with schematic runs of its own. The last column names the bench and the figure that now covers each case. Figures of C1 to D4 are from the sign-off run of commit f912476, before the pixel was split from its bias, and those of E1 to F4 from the sign-off run of commit 89754b1 on the extracted pixel and bias (four corners, rows with temperatures at -40 C and 85 C), unless they say schematic or name another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-threshold transmission gates are off near 1 V at 1.62 V, ss, -40 C, because the two thresholds with body effect add up to more than the supply. S1 then lags A2 and Sr cannot restore vin after a bright frame.
     - Serious
     - Every switch uses nfet_01v8_lvt and pfet_01v8_lvt with its own inverter, sized from an on-resistance sweep.
     - ``tgate_ron`` at ss_cold (``ron_max_kohm`` over 0.5 to 1.2 V); ``transfer`` at ss_cold, whose 11 points include 1, 1.5, 2 and 2.5 nA (``inl_pct``).
   * - R2
     - A pfet_01v8 mirror leaves the input pair no drain voltage at vref on ss_cold, so A1, A4 and A2 lose gain near the dark level.
     - Serious
     - pfet_01v8_lvt mirror and second stage.
     - ``span`` at ss_cold up to 1.2 V, which prints Vds less Vdsat of tail, pair and mirror at 0.55 V and at vref.
   * - R3
     - The dark pedestal budget did not close (28 to 32 mV against 25 mV), from unbootstrapped gate-to-bulk capacitance of A3 on v2 and 2.3 mV offsets.
     - Serious
     - Input pairs in an isolated p-well tied to the tail, v2 on C1's top plate with its shield driven from out, Cp2 held under 15 fF, input pairs of 40 um² or more.
     - ``pedestal`` (``dark_mv``, 30 mismatch samples): -1.9 to 20.5 mV on the extracted cell. ``settle`` prints ``cp2_share``: 1.14 to 1.41 percent extracted against 0.86 to 1.05 on the schematic. The drawn v2 carries 5.7 fF of wiring that A3 does not bootstrap (11.1 fF with A3's tail), read from the extracted netlist of the sign-off run.
   * - R4
     - The charge on v2 is fixed when S2 opens, behind A2's lag, so a Tint taken to the fall of phi_1 reads about 1 percent low and goes negative at 200 ns.
     - Serious
     - Tint runs from the fall of phi_4 to the fall of phi_2. The model takes its window and C1/(C1 + Cp2) from block simulations.
     - ``make tint-check`` runs the transfer deck at Tint 1, 10 and 100 us against I Tint / Cint and records the result.
   * - R5
     - A1 slews Cc by 0.5 V from a 200 nA tail after a bright frame, which takes 5 us, so a 5 us reset left the next frame about 5 percent low.
     - Serious
     - phi_r lasts 12 us and phi_4 falls at 13 us.
     - ``frame`` (``dark_after_bright_mv``); ``transfer`` runs its frames back to back in one transient.
   * - R6
     - A2 and A3 both carry the signal, so 1.2 mV of follow error each would use up the nonlinearity budget while buffer_span still passes.
     - Serious
     - The design target is 0.5 mV of follow error for each buffer.
     - ``span`` prints each buffer's error; ``transfer`` at ss_cold with 11 points.
   * - R7
     - The noise budget left out A1's noise gain of about 1.85, so A1 contributes about 160 uV and the margin is about 15 percent.
     - Margin
     - Budget corrected, Cc may rise to 3 pF with its currents, and the .noise lower frequency limit is stated.
     - ``noise`` gives a first direct estimate now (``dark_uv_rms`` with each share). The transfer-matrix budget with its kT/C test case is still to come and stands in the pending list.
   * - R8
     - With a 1 ns step the 1 ms hold deck alone would take about 18 minutes on one core.
     - Margin
     - Steps of 20 to 50 ns with breakpoints on the phase edges, only the needed nodes saved, each bench's CPU time recorded.
     - CPU time of each bench and the CI wall time in the README.
   * - R9
     - A1 in reset drives C2 through S4 (about 2.3 pF), which puts its second pole near 3 times GBW, the worst phase-margin case.
     - Margin
     - ``pm_integrator`` takes the worse of reset and integration, and reset is run first.
     - ``stability`` state ``a1_reset`` (``pm_a1_reset_deg``).
   * - B1
     - With S4 open and S1, S2 closed no port signal reaches A4's input, so T = v(inn) / (v(inp) - v(inn)) reads -1 whatever A4 does. With S4 closed A2 and A4 move together and C1 draws no current, so both rows report unloaded buffers. A disturbance between v1 and v2 makes each buffer drive twice C1 (3 pF), more than the 2.3 pF budgeted.
     - Serious
     - The stability deck holds C2's level through a 1 GOhm bench resistor and injects a test current at A4's input (state ``a4_c1``). A second state drives the A2 and A4 inputs in opposition (``a2_opposed``, ``a4_opposed``).
     - ``stability`` (``pm_signal_buffer_deg`` and ``pm_reset_buffer_deg`` take the worst of their states).
   * - C1
     - With the shared 180 kOhm nulling resistor at three times the 1x bias, gm1 (Rz - 1/gm7) of A3 was about 1.3, and its loop gain stayed near 0 dB from 0.4 MHz to the output pole (8.3 dB one decade below unity gain at ss_cold, -40 C).
     - Serious
     - A3 is its own leaf, opamp_bus, with Cc of 2.6 pF and Rz of 55 kOhm for its currents, which keeps gm1 (Rz - 1/gm7) at or below 0.26.
     - ``stability`` prints ``t_decade_STATE_db`` and ``gain_margin_STATE_db`` for every state: the loop gain one decade below unity is 19.8 dB or more in every state and corner, the gain margin 18.6 dB or more, and A3's margin 69.0 degrees or more.
   * - C2
     - The first dark-noise estimate was 301 to 366 uV, mostly thermal noise of the output stages, sink units and bias diode.
     - Serious
     - Sink units on their own filtered gate in strong inversion, A3's own compensation, Cc of 3 pF and a third tail unit in the 1x op-amp, mirror matched to M7. Three attempts are recorded in the design notes.
     - ``noise`` through the transfer matrix on the extracted leaves: 204 to 275 uV (ff_hot), each share printed. The 300 uV limit is met and the 255 uV target is missed at ff_hot.
   * - C3
     - With phi_1 and phi_2 rising together, v2 followed v1 up and reached 1.57 V at ss_cold and 1.65 V at ff_hot.
     - Margin
     - phi_3 falls, then phi_2 rises, then phi_1 rises, 0.5 us apart.
     - ``frame`` prints ``v2_peak_v``: 1.50 to 1.58 V, because A4 sinks only 400 nA against C1's step. The aim of vref plus 0.1 V is missed, and no readout row moves (design notes).
   * - C4
     - Settling took 4.78 and 4.88 us at ss and ff with MIM high, against 5 us.
     - Serious
     - A fourth locked corner, ff_cap_high, and A3 with eight tail units for 0.3 V/us of slew.
     - ``settle`` at four corners: 2.48 to 3.42 us (ff_cap_high, 85 C), against 4.25 us aimed for. ``make crossings`` runs it at the crossings.
   * - C5
     - S4 opened 1 us after Sr while A1's integrating loop settles with tau of 0.9 to 1.5 us, so 40 to 60 percent of Sr's reset noise stayed in the output.
     - Serious
     - phi_r falls at 9 us and phi_4 at 17 us, more than 5 tau at every corner (17 and 26 us since E2).
     - ``stability`` prints ``tau_a1_integrate_us`` (S4 still closed): at most 1.53 us (ff_cap_high, 85 C), so the 8 us gap is 5.2 tau. ``noise`` adds the unsettled share of kT/Cint through the transfer matrix (``sr_reset_uv``, 0.4 uV or less). ``frame``: ``dark_after_bright_mv`` -0.09 to 0.03 mV against an aim of 0.5 mV. Metal4 shields in the row gaps of the capacitor array, tied to v1 beside C1 and to vss under C2, keep the step of v2 and out at S2 off det and the floating vh.
   * - C6
     - A sink sharing the tail's gate in strong inversion would put the tail there too and take 40 to 110 mV of A3's headroom at 0.55 V.
     - Serious
     - The sink has its own gate vbs, and the tail stays in weak inversion on vb.
     - ``headroom`` (schematic only, run by ``make crossings``) prints Vds less Vdsat of pair, mirror and tail of each op-amp, and the crossings table lists the least margin at ss_cold and ff_cap_high against 50 mV.
   * - C7
     - The budget as written would count the bias mirror four times as independent and weight A1 with one CDS factor.
     - Serious
     - The bias enters once with a signed transfer, and each sampling instant has its own transfer.
     - ``noise`` through the transfer matrix (package ``budget``): the bias enters A2 and A4 with opposite signs on C1, and A1 is the difference of its two samples, each through its own network. Known-answer tests in ``tests/test_budget.py`` cover the cancelling bias, the resistor-driven switch that gives exactly kT/C and the CDS of two samples. ``make tint-sweep`` records the budget against the direct estimate (doc/tint_sweep.rst).
   * - C8
     - The sampling terms were budgeted below kT/C.
     - Margin
     - The budget carries up to 61 uV for each sample.
     - ``noise``: each op-amp is loaded through its closed-loop output impedance with the switch that it drives, so S4 leaves 27 to 31 uV on C2 and S1 and S2 13 to 15 uV each on C1, below kT/C, with the rest of the sampled noise in the op-amp terms (``s4_uv``, ``s1_uv``, ``s2_uv``).
   * - C9
     - The planted Miller-capacitor fault patched the shared leaf while naming pm_output_buffer, which A3 no longer used.
     - Serious
     - The fault now enters opamp_bus's Cc as about 0.26 pF (L=3.6 where L=36 was meant) in its schematic and its layout call alike, since the rows run on the extracted cell.
     - The fault check of ``signoff run``, which simulates ``pm_output_buffer`` on the patched copy at every corner and finds it failing.
   * - D1
     - Magic extracts about 20 fF of metal4 to metal3 overlap between the plates of every 0.5 pF MIM unit on top of the device model, because the MIM layer lies in a plane of its own. Cint was sized against that count, so with the overlap removed from det to vin (40.6 fF) and v1 to v2 (66.9 fF) the frame deck reads 0.521 V at tt, 0.590 V at ss_cold and 0.463 V at ff_cap_high, against 0.500, 0.563 and 0.445 V on the sign-off extraction. Every Miller capacitor reads 3.5 to 4 percent high as well.
     - Margin
     - Not fixed. Both readings are inside readout_typical and readout_corners, and the silicon value is taken to lie between them. Centring Cint on the silicon reading (15.2 um units) would put the sign-off reading 3 mV inside the 0.475 V limit.
     - A frame run by the review on the extraction of commit bbd593b with the overlap removed, and ``make mim-check``, which extracts a lone unit as the sign-off does (22.3 fF of overlap on a 15.65 um unit) and reads 0.520 V at tt with the overlap removed from the extracted cell (doc/mim_extraction.rst). The item stands in the pending list as a tool row.
   * - D2
     - vbs settles through its 1 MOhm and 2 pF filter with a time constant of about 7 us, and every bench starts from a settled operating point. In the review's frame run on the extraction of commit bbd593b with vbs at 0 V at start-up, the sinks are off through the first reset, the first dark frame reads 1.570 V instead of 0.562 V at tt, and v2 reaches 1.915 V in the second frame.
     - Note
     - Not fixed. The first frame after power-up is invalid, and the second reads 1.4 mV low.
     - ``startup`` (``make startup``, every node at 0 V and vdd ramped over 10 us, four corners): the first dark frame reads 0.35 to 0.87 V high, and the dark output is within 1 mV of its settled value from the second frame on at every corner.
   * - D3
     - The bias copies run their drains 0.8 to 1.3 V away from their diodes, so a sink unit carries 104 to 116 nA over the corners in the review's runs on commit bbd593b (110 nA with 6.4 nA sigma in 30 mismatch samples at tt) against 100 nA, which adds about 0.5 uW.
     - Margin
     - Not fixed. With every sink 20 percent weaker, settling at ff_cap_high, 85 C moves only from 3.42 to 3.72 us.
     - ``frame`` (``power_uw``): 8.45 uW at tt against the 10 uW limit.
   * - D4
     - One filtered vbs feeds all 24 sink units with noise correlated over about 7 us, while the direct estimate runs a separate bias copy in each of its three decks. A model taking Cint from the leaf decks (0.906 pF) would be about 6 percent off the extracted cell (about 0.96 pF).
     - Note
     - For the transfer-matrix budget and the model: the bias is one source with a transfer at each sampling instant, and the model takes Cint from the extracted cell's own transfer.
     - ``noise`` runs the bias block once (``benches/noise/bias.sp``, all four op-amps on its gates) and enters it with a signed transfer into each op-amp (``bias_uv``, 22 to 34 uV). ``model`` takes Cint from a parameter run of the extracted cell (``model_cint_pf``, 0.874 to 1.101 pF) and meets model_agreement with 0.337 percent at worst.
   * - E1
     - One of the 30 fixed-seed mismatch samples makes A2 and A4 oscillate at ss_cold when S1 closes (304 mV of pedestal, 181 mV at mean plus 3 sigma). The bias PMOS pair differs by 22 mV in threshold, vbs falls, and A4's sink carries 306 nA against its 302 nA tail, so A4 cannot slew down after S1's kick.
     - Serious
     - Bias PMOS devices of 32 um2 (half the threshold sigma), five sink units in the 1x op-amps, and A3's tail gate from the same PMOS diode as vbs. The pedestal row runs its 30 samples at all four corners.
     - ``pedestal`` (``dark_mv``) at four corners: 17.1 to 19.0 mV at mean plus 3 sigma (ff_hot), with no sample ringing (the largest reads 15.7 mV). ``span`` prints each op-amp's sink less its tail (``sink_margin_*_na``), at least 197 nA at every corner (ff_cap_high), and ``make mismatch`` records it over 100 samples at each corner (doc/mismatch.rst): the least op-amp keeps 98.7 nA at mean less 4 sigma (A2, ss_cold) and 150.6 nA in its lowest sample, and the 10 us pedestal is 18.6 to 20.8 mV at mean plus 3 sigma of 100 samples (commit 519c0a3).
   * - E2
     - Above about 1.8 times full scale A1 rails, Sr opens before A1 has recovered, and the next dark frame reads 48 mV high at ss_cold.
     - Serious
     - phi_r held to 17 us and phi_4 to 26 us, in a 129 us frame that keeps Tint at 100 us. 13 and 21 us were tried first and left 1.33 mV at ss_cold on the extracted cell.
     - ``frame`` adds a 10 nA and a 50 nA frame, each followed by a dark frame, and prints ``dark_after_overload_mv``: -0.26 to 0.22 mV over the corners, against an aim of 0.5 mV.
   * - E3
     - C2's bottom plate on vss makes the CDS take a ground step inside the integration at 0 dB, and a 50 mV supply step gives 1.35 mV at tt.
     - Serious
     - C2's bottom plate on vref, A1 and A4 with their pair drains cascoded to vref (opamp_cascode), and the dummies, shields and planes around vh and det on vref. Five attempts are recorded in the design notes.
     - ``supply`` steps vss, vdd and vref inside the integration and prints each rejection at every corner: 37.3 to 39.9 dB for vss, 48.8 to 51.3 dB for vdd and 33.3 to 35.6 dB for vref (``signoff sim`` of the extracted cell at commit 89754b1), and 48.4 to 52.0, 58.1 to 62.1 and 47.4 to 51.5 dB on the schematic on the extracted cell, against an aim of 40 dB. The missed aims stand in the pending list.
   * - E4
     - At Tint 100 us vh floats through the steps of S1 and S2, and the pedestal is 25.4 mV at mean plus 3 sigma at ff_hot.
     - Margin
     - The series resistor before S1 slows the step on v1.
     - ``pedestal`` prints ``pedestal_100us_mv`` over the same 30 samples: 18.9 to 21.1 mV (ff_hot) on the extracted cell and 17.9 to 20.2 mV on the schematic at mean plus 3 sigma, against an aim of 20 mV.
   * - F1
     - An array's A3 is asleep when S2 fixes the charge on v2, so its isolated well floats and moves v2 on wake by 8 to 15 mV.
     - Serious
     - A3 is on while sel or phi_2 is high, so its well is driven when S2 opens and again when v2 is read.
     - ``wake`` compares v2 of a pixel that sleeps after phi_2 and wakes at sel with an always-selected pixel: -0.64 to -0.46 mV over the corners on the extracted pixel from the end of phi_2 to the settled wake (``v2_sleep_error_mv``). The array bench's chain error belongs to the array.
   * - F2
     - Waking a row by the gates of its drivers dumps a fifth of the shared bias charge.
     - Serious
     - A3 is switched by switches in the drains of its tail and sink, and takes its tail gate from vb_bus. This holds only in part, because the tail and sink go from saturation to Vds = 0 when their drains open.
     - ``wake`` prints the dip and the rise of vb, vbs and vb_bus: vbs and vb_bus dip by 18.8 to 21.9 and 22.8 to 30.4 mV when one driver sleeps and rise by 21.5 to 25.3 and 28.8 to 39.4 mV when it wakes, and vb rises by 4.0 to 5.4 mV on the extracted pixel (0.05 mV or less on the schematic), from the sel and phi_2 lines that run beside it for one pixel. The array's bias must give its sixteen drivers lines that the pixels' own op-amps do not share (pending list).
   * - F4
     - With C2 on vref, a vref step pushes the detector shunt's charge through Cint, so vin moves 1.55 times the step and vh once, about 5 dB of rejection.
     - Margin
     - The detector shunt returns to a detector common, which the benches tie to vref.
     - ``supply`` ties detcom to vref for its vref step, and steps detcom alone to print ``detcom_transfer``: 0.46 to 0.58 on the extracted cell (``signoff sim`` at commit 89754b1), which is Cdet/Cint as expected.
   * - G1
     - The sample phases are tied to the frame start (phi_3 falls at 10 us plus Tint), while the array reads row r from 24 r to 24 (r + 1) us of the next frame. For any Tint under 91 us phi_3 falls before the last rows are read (at Tint 50 us, at 60 us), so S2 writes the next reset level onto v2 under rows 2 and 3, and "no sel while phi_3 is low" fails.
     - Serious
     - Not fixed in the cell, whose benches run Tint of 10, 20 and 100 us with the phases of benches/phases.spice. The timing generator must tie the sample phases to the end of the frame (phi_2 falling 3 us before it, phi_4 Tint earlier, phi_r 9 us before phi_4) or start the rows from the rise of phi_3, and keep 24 us rows on the 250 ns grid.
     - Pending list (``short_tint_schedule``), for the timing generator and its self-checking bench.
   * - G2
     - The wake bench sleeps the driver 7 us, as row 0 does, but row 3 sleeps about 75 us. In the review's run (schematic, dark frame at Tint 10 us, sel 75 us after phi_2 falls) v2 drifts 96 to 122 mV above an always-selected pixel while asleep and ends 0.98 mV (tt) and 1.37 mV (ff_hot) high after the wake, against -0.76 to -0.37 mV after 7 us, so rows 0 and 3 differ by up to 2 mV.
     - Margin
     - Not fixed. The array's model needs a sleep-time term or a bound on the spread, and the wake bench a run at the longest sleep.
     - Pending list (``wake_long_sleep``); the wake bench prints ``v2_sleep_error_mv`` for the 7 us sleep.
   * - G3
     - A3's twelve sink units still sit on vbs with every sink of A1, A2 and A4. With sixteen pixels on one bias block (review run, schematic, tt, no row selected), vbs steps by +46 and -43 mV at the edges of phi_2 (+21 and -19 mV with one pixel), is still 7.4 mV low 23 us after phi_2 falls, and the held dark v2 ends 0.9 to 1.45 mV higher than with one pixel.
     - Margin
     - Not fixed in the pixel, whose ports are the plan's. The array's bias block must give the drivers' sinks a filtered line of their own, and the array bench must print the step of vbs and the change of v2.
     - Pending list (``array_bias``); the wake bench prints the dips of one pixel.
