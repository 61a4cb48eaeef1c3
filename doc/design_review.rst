Design review
=============

The plan of the lane was reviewed before design work began, by reading and hand calculation
against the specification, the plan and the kit's model cards. A second reading of the plan
added two cases (R10 and R11). The first transistor lane was then read with short
single-block runs, and the plan for the logic and the model was worked through with a
word-by-word model of the loop (R12 to R26). The drawn interpolator, the cells past the first
demux stage and the runs that join them added R27 to R32, and the IBIS file, the long sweeps, the
crossed corners, the divider's outputs and the logic's flow added R33 to R42, the deck benches' oxide probes R43 and R44, and the AMI receiver as shipped, the budget's interpolator curves and the logic bench's code timing R45 to R47, the sign switches' vlo R48, and the quadrant-change decks, the lane transients' block states and the benches' shared decks R49 to R51, the stretch scans' ends R52, the codes that move R53, the codes on a restart R54, the fourth fault R55, bench pi's settling, joins and mismatch pair R56 to R59, the CTLE's limiting in the model R60, the whole run's CPU, the set-up on a fresh machine and the plots R61 to R63, and the interpolator at the hot, fast, high-supply end, the supply order, the cell decks' clocks and a sign switch gate in the stepping run R64 to R67, the link partner's training schedule R68, and the benches' time-outs on a slower machine R69. Each finding below states the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. A finding whose part is not
built yet says so, and its row or part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Each CML-to-CMOS slice divided 1 GHz by 4 on its own and powered up in one of four
       states, so the 16 data slices almost never agree, ALIGN times out, and mismatched edge
       slices can fake a balanced vote.
     - blocks the lane
     - One ``c2c_clk`` cell makes ``ck1g`` and a reset divide-by-4 ``ck250`` for every slice
       and the logic. The model draws the dividers' start states at random for each retrain.
     - The model's retrains draw the divider and divide-by-4 states at random (``retrains`` at every corner). Bench ``slice`` runs two slices on one ``c2c_clk`` from different start states and counts every bit against the four it must group, at every corner (rows ``cmos_slice`` and ``cmos_slice_bits``); the expected grouping shifted by one bit gave 26 errors in 72 at tt.
   * - R2
     - The model's eye subtracted noise and offset while the transistor eye is noiseless, so a
       100 mV transistor eye became a 62 mV model eye, 38 % off.
     - blocks eye agreement
     - Both eyes are the inner opening over the same PRBS7 bits at the same sampling instant,
       with no noise or offset. Noise and offset enter only the 1e-12 figures.
     - ``lane`` prints ``eye_height_mv``, ``eye_height_model_mv`` and ``eye_height_error_pct`` at every corner, both eyes measured by ``vicinal.modelbench.eye_height_at`` on ``vicinal.eye.eye_height`` (tested on the one-pole known answer) at the lane's own sampling instants.
   * - R3
     - The jitter budget undercounted dither, the data-minus-edge INL and residual ISI, giving
       0.19 to 0.23 UI of eye width.
     - blocks eye width
     - Kp of a quarter code through a fractional accumulator, each interpolator designed to
       8 degrees of INL, the INL difference budgeted at 20 degrees peak to peak. That budget
       entered the figures only with R46: until then the bench paired the wrong codes on one
       curve.
     - The ``model`` bench prints every term of the budget and ``eye_width_ui`` at every corner, with the dither measured by the logic bench on the corner's model. ``tests/test_budget.py`` holds the known answers.
   * - R4
     - The interpolator's I and Q pairs took their bases from emitter followers with loads to
       vcc, so Vce reached 1.74 V at tt and 1.86 V at ff_cold.
     - overstress
     - The interpolator's own input buffers carry an HBT cascode, and the core pairs are driven
       at the collector level from those buffers, so their Vce is about one Vbe.
     - ``soa_warnings`` of the ``lane`` bench (ngspice's HBT limits and the thin-oxide
       probes) at every corner. No HBT limit is reached. Five vdd inverters ring just over
       1.32 V at ff_cold, so the row ``soa`` is pending.
   * - R5
     - Boost switches at the CTLE emitters see more than 1.32 V across a thin gate, and a
       thick-oxide switch has little Vgs at ss_cold.
     - overstress, or boost lost when slow
     - The boost capacitors are coupled to the emitters through MIM capacitors, and their
       switch nodes are held at vss through rhigh, so thin-oxide switches with vdd on the gate
       work with no body effect and no level shifter. A thick-oxide switch at the emitters
       was tried and needed about 600 um at ss_cold. The lane bench also probes \|Vgs\| and
       \|Vds\| of every thin-oxide MOS.
     - ``benches/blocks/ctle_ac.sp`` at ss_cold and ff_cold (peaking per code), and
       ``soa_warnings``.
   * - R6
     - One thermometer unit per step limited the codes to 1 or 2 a word, short of the 2.46 a
       word that 300 ppm needs and of the 4 a word that ALIGN needs.
     - blocks tracking and ALIGN
     - Up to 4 codes a word update with every unit of a step switching at once. The quadrant
       is Gray-coded and sets only the signs, and the weight counts units on the Q pair, so a
       quadrant change moves no current.
     - ``tests/test_picode.py`` checks the code map. Logic bench cases ``ppm_plus``, ``ppm_minus`` and ``quadrant`` (91 quadrant turns while tracking, no data error), and ``model_code_faults`` counts every code move of more than 4 codes or any quadrant change off the shared phase.
   * - R7
     - The CPU plan left out mismatch samples, the analog configuration, fault reruns, the
       logic benches and the lane's pre-roll, for 29 to 31 minutes on 8 cores.
     - costs CI time
     - Every run is counted in one plan of 178 CPU minutes, and the lane characterises the
       interpolator at every fourth code.
     - ``.ci/run`` prints its own wall time and each bench's.
   * - R8
     - A termination rppd at half width still gave 9.5 dB of return loss, so that planted
       fault passed.
     - fault not caught
     - The planted slip is an rppd with w and l swapped (about 1.8 kohm a leg with the kit's rppd).
     - Fault ``fault_rppd_swapped`` (``tests/faults/rppd_swapped.patch``, about 1.8 kohm a leg) must fail ``return_loss``; a hand run of the patched copy gave 0.49 to 0.68 dB at the four corners against 8.
   * - R9
     - The plan gave 9.7 dB of return loss for 200 fF with rppd 15 % high, a figure that
       belongs to 250 fF.
     - minor
     - Corrected to 11.4 dB, 8 dB being reached at 318 fF.
     - ``benches/rl.sp`` (``rl.rl_min_db``) at every corner.
   * - R10
     - Data reach 1 Gb/s through two demux retimings but edges through one decimator, so a
       kept edge can reach the logic a 1 GHz period ahead of its data and its votes carry no
       phase. Swapped edge sampler outputs in ``rx_lane`` would make the loop settle half a UI
       off. No bench looks at the edge outputs.
     - blocks lock
     - The data bits that flank each kept edge are to be tabulated and checked in one joint
       demux, decimator and slice run, and the lane is to run with the edge code early and
       then late, counting wrong ``e4g`` bits as errors.
     - Bench ``pairing`` runs the demux cells, the decimator, ``c2c_clk`` and six slices on one 16 Gb/s PRBS7 with the lane's bit-to-stream mapping and counts kept edges off their place in the table of ``doc/edge_pairing.md`` (row ``edge_pairing`` at tt); a copy with the edges one 1 GHz period early gave 14 errors in 32. The slip bench counts wrong ``e4g`` bits with the edge code 16 codes early and then late (row ``edge_outputs`` at tt in the whole run); exchanging ``e4g0`` and ``e4g2`` in the recorded case of ``tests/test_slip.py`` gives 26 and 10 errors in 72.
   * - R11
     - LOCKED needs a phase code that stays within a few codes, but at 300 ppm the code moves
       2.46 codes a word, so ACQUIRE times out while the loop tracks. A ppm trial that locks
       at 0 ppm first hides this.
     - blocks lock with offset
     - LOCKED is judged on the data (R21), not on the code's spread.
     - Superseded by R21: lock is judged on the data, and the ppm cases start from RESET with the offset applied.
   * - R12
     - The interpolator's sign switches were thin oxide with the gate at 0 V when off while the idle pair's emitter sat near 1.6 V, so \|Vgd\| reached 1.58 V at tt and 1.64 V at ff_cold. The lane's probes read only \|Vgs\| and \|Vds\|, so soa_warnings read 0.
     - overstress hidden
     - The lane's probes read \|Vgs\|, \|Vgd\|, \|Vds\| and \|Vgb\| of every thin-oxide MOS. The switch gates now swing between vdd and vlo, about 0.35 vdd from an rhigh divider held by 1 pF, with a full-swing copy of each select bit and a driver for every gate, so an off gate sits about 1.2 V below the idle emitter (design failures, fourth attempt). The stress while the codes move is R53.
     - Row ``pi_op_soa`` (bench ``pi_op`` at every corner on the extracted layout, 0 probes over 1.32 V), the lane's ``soa`` row at every corner, and ``tests/test_probes.py`` (a device whose Vgd alone, then Vgb alone, breaks the limit).
   * - R13
     - Five vdd inverters (CTLE boost drivers and the interpolator's sign-switch drivers) rang to 1.321 to 1.325 V at ff_cold.
     - overstress
     - The CTLE's switch gates carry a MIM capacitor to vss of about twice their channel capacitance, so they no longer follow the emitters, and the interpolator's sign-switch gates carry 150 fF each (R12).
     - ``soa_warnings`` of the lane at every corner.
   * - R14
     - Only rx_term carried a wire capacitor. 40 fF on ckd cut the clock buffer's swing from 625 to 563 mVppd, and ckd and cke were loaded differently (a static data-to-edge skew).
     - every lane figure optimistic
     - Every net between blocks in ``rx_lane`` carries a wire capacitor from a stated length at 0.18 fF/um (the kit's Metal3 figure). cke carries 56 um of dummy route that matches the divider's clock input on ckd (skew 0.09 to 0.20 ps).
     - ``tests/test_ip_devices.py`` (every lane net carries a load, each value equals its length at 0.18 fF/um, ckd and cke loaded alike); every lane figure rerun with the loads.
   * - R15
     - Boost code 7 won at every corner and the eye still grew from 6 to 7, so the optimum was not bracketed.
     - margin
     - The boost capacitors were scaled by 1.7. The model chooses both stages' codes by peak distortion, divided by the peak signal because each stage clips.
     - The model and lane benches print the boost sweep and ``boost_below_top`` at every corner. The choice was (2, 2), (2, 3), (1, 4) and (1, 5) at tt, ss_hot, ss_cold and ff_cold.
   * - R16
     - The interpolator's reference mirror used 4 um fingers against 5 um in the tails, and at ss_cold the units sat 29 mV above saturation, so a unit's current followed the code.
     - INL when slow
     - Fingers matched at 5 um and the units given headroom in the repaired interpolator, which is not in the lane yet (R12). The tails still ran 1.66 mA there, because the reference is in weak inversion.
     - A hand sweep at tt, ss_cold and ff_cold on the repaired design (INL 4.4, 8.0 and 3.2 degrees); pending ``pi_oxide``. Bench ``pi`` measures the design in use at every corner on the extracted layout.
   * - R17
     - The lane power counted the transmitter's current through the termination and the eight next-stage loads.
     - energy row misread
     - The termination has its own supply pin ``vtt``, and the next-stage loads their own supply. The lane prints ``receiver_power_mw`` from its own blocks. The energy figure waits for the benched cells.
     - ``tests/test_energy.py``; ``receiver_power_mw`` at every corner; at tt the lane bench runs the ``demux``, ``decim`` and ``slice`` benches and prints ``energy_pj_per_bit`` from the lane plus twelve ``dmx12_2ma``, one ``decim``, one ``c2c_clk`` and eighteen ``c2c_slice``.
   * - R18
     - div2's 0.6 mA followers drive 10 to 12 clock bases, which might eat into the demux timing at ss_hot.
     - timing margin
     - Measured on the lane's data clock path with the lane's loads at every corner: the 4 GHz clocks swing 521 to 576 mVppd with 49.85 to 50.17 % duty and 88.69 to 88.94 degrees of quadrature. ck2g's edges are slow (102 to 140 ps, 20 to 80 %) because one 0.6 mA follower pulls down eight dmx12 clock inputs and the next divider; the demux cell took 140 ps clock edges at ss_cold and ss_hot with 0 errors in 72 bits, so div2 is unchanged. The block deck had no operating point at ss_hot because its bias pins started at 0 V (R39).
     - Bench ``div2`` at tt, ss_hot, ss_cold and ff_cold by hand through ``signoff sim`` (schematic, extracted interpolator); ``tests/test_clocks.py``; ``benches/blocks/div2_tran.sp`` at ss_hot and tt.
   * - R19
     - The lane bench took 21 to 38 minutes a corner, most of it a 652-bit transient, and chose the boost with five front-end transients.
     - costs CI time
     - Pre-roll from the channel's measured settling (549 bits in all), the boost from the model, and the characterisation decks in parallel processes of one thread each.
     - ``doc/cpu_plan.md``; ``.ci/run`` prints each bench's minutes.
   * - R20
     - ACQUIRE, LOCKED and ALIGN with a frequency offset: slipping against a +300 ppm drift needs 4 + 2.46 codes a word, and a clipped slip never moves the word.
     - ALIGN times out with an offset
     - The loop stays closed in ALIGN, the slip enters the accumulator against the integral's sign, and the integral is frozen while the code catches up.
     - Logic bench cases ``ppm_plus`` and ``ppm_minus``, each from RESET with the offset applied and an empty integral, through ALIGN to RUN; ``ppm_tracked`` at every corner.
   * - R21
     - A vote balance and a code spread cannot tell a locked loop from one that slips half a UI every 13 words at 300 ppm.
     - false lock
     - LOCKED is judged on the data: a minimum count of transitions and the PRBS7 checker clean over a window. A window with no transitions never counts as lock. Acquisition gains (Kp 1.5, Ki 1/128 code) then tracking gains (Kp 0.25, Ki 1/1024), sized for a loop latency of 5 words.
     - Logic bench cases ``silence`` (must end in a lock time-out), ``no_align``, ``ppm_plus`` and ``ppm_minus``; fault ``fault_lock_silence`` must fail ``logic_bench``.
   * - R22
     - A model that answers each word with the current codes runs the loop one word faster than the chip and bypasses the RTL 1:2.
     - loop results optimistic
     - The model hands the RTL 64 bits and 8 kept edges each ck250 cycle, delayed by the corner's CML and CMOS demux latency, so the RTL 1:2 and the whole loop latency are inside the loop.
     - Logic bench (every case), and the model bench's training and retrains on each corner's parameters.
   * - R23
     - With binary boost capacitors a fault on a smaller one is re-equalised by another code.
     - fault not caught
     - The planted fault is to take the largest capacitor, which the chosen codes use.
     - Superseded by R55: the chosen boosts leave the largest capacitor unused at some corners, so no capacitor fault can fail ``eye_width`` at every corner, and the fourth fault crosses the data interpolator's quadrant-select lines instead.
   * - R24
     - A latency summed from fixed delays and word counts spreads by 0 or a whole word, so the repeat row could not fail.
     - row cannot fail
     - Each retrain is timed from the pad time of the aligned word's first bit to the clk125 edge that presents it, with the final code's measured phase and the clock path in it.
     - ``tests/test_model.py`` (moving the final code by 64 codes moves the time by 62.5 ps, by 8 codes 7.8125 ps); ``latency_spread_ui`` over ten retrains at every corner.
   * - R25
     - The transistor lane's codes came from the bench's own placement, not from the logic.
     - lane not trained
     - The lane bench trains the RTL on the corner's model with the bench's own transmitter timing and runs the lane on the data and edge codes it finds.
     - Bench ``lane`` prints ``trained_data_code`` at every corner: 38, 37, 40 and 45 at tt, ss_hot, ss_cold and ff_cold, with 0 errors in 512 or 516 bits at each.
   * - R26
     - The first lane's placement from separate characterisation decks landed 7.6 ps from the lane's own eye centre at tt.
     - sampling off centre
     - Every characterisation deck is an excerpt of ``rx_lane`` with its own wire loads and next stages.
     - ``sampling_offset_ps`` of the lane (-0.6 to 2.8 ps at every corner) and ``eye_height_error_pct`` (1.07 to 4.23 % in the whole run of 8c9bee5, met at every corner).
   * - R27
     - A hand sweep of the interpolator read 8.4 and 11.4 degrees for the step after code 32 at tt and ss_cold, three and four codes' worth, where the jitter budget counted one code. The first code of a quadrant settles over about eight periods, because only the 12 uA keeper moves the idle side.
     - eye width optimistic
     - Bench ``pi`` settles each code before it is read (5.4 and 7.3 degrees settled on the schematic). The step is not brought within two codes: the lane's characterisation measures the codes on both sides of each quadrant change one at a time, held ten periods, so the model's phase table and its ``jitter_pi_step_ps`` carry the measured step.
     - Bench ``pi`` prints ``largest_step_deg`` and ``inl_difference_deg`` at every corner on the extracted layout; the ``model`` bench prints ``jitter_pi_step_ps``.
   * - R28
     - The lane with the extracted interpolator spent over half an hour of its 60 minutes at ff_cold in gmin stepping, and at tt with the schematic one data code (39) found no operating point with any remedy.
     - lane does not run
     - The bias nets were not guessed, so each bench reference current started into a node at 0 V with its mirror off, and the first Newton step overflowed the HBT self-heating. The lane deck now guesses every bias net at its block's own level, and its operating point converged at data codes 32 to 39 at tt, ss_hot and ss_cold. At ff_cold the deck keeps source stepping without those guesses, which converged on the first attempt at the whole run's code 45 (op-only copies of the deck failed there and are no guide); the remedies that a deck holds already are not run twice.
     - Bench ``lane`` at every corner (at tt on data code 39: 0 errors in 516 bits), and the slip bench at tt; the design failures keep the starts tried.
   * - R29
     - The interpolator's unit inverters were sized for a static code, but the logic steps the codes every word: turning both interpolators 64 codes counted 143 thin-oxide breaches against 4 with the codes held.
     - overstress
     - None yet; it joins the interpolator's repair (R12).
     - The lane bench's slip run at tt prints ``slip_soa_warnings`` (77 with the extracted interpolator in the whole run of f5e2602, 159 on the schematic; not judged by a row); pending ``pi_oxide``.
   * - R30
     - The lane leaves the 1 GHz clock only 3 to 25 ps ahead of the change of the kept edge streams at the decimator.
     - kept edges lost
     - Each decimator input passes an RC of about 95 ps, so the data change well after the clock.
     - Bench ``decim`` at every corner, and copies of it with the input change moved (errors from 68 ps ahead of the clock at tt).
   * - R31
     - With the kit's mismatch, one of four samples at tt gave 23.1 degrees of interpolator INL against 15. The buffer loads' resistor spread, the buffer pair's offset and the clock buffer's duty error reach the core bases through the 200 fF filter at full gain, while the clock itself is shrunk to a near-triangle.
     - phase error
     - The core bases are AC-coupled through 250 fF and biased at each buffer's common mode through 330 ohm, a 0.2 ns network that has taken up the clocks' start before the first code is read (1 pF and 2.3 kohm still held 1.1 mV after 5 ns). The buffer tails run 1.9 mA into 240 ohm to keep the swing at the core base. Bench ``pi`` reads its first code 2.5 ns after the operating point.
     - Row ``pi_inl_mismatch`` (bench ``pi``, four mismatch samples at tt, extracted) in the whole run of 8c9bee5 (9.94, 12.06, 5.63 and 7.54 degrees; 9.11, 12.26, 5.98 and 7.85 in that of 884715e, before bench pi waited for each code to act) (26.5, 26.1, 9.5 and 26.7 in the whole run of f5e2602). Design failures, interpolator mismatch attempts.
   * - R32
     - The lane with the extracted interpolator ran its transient for 38 minutes at ff_cold against 31 with the schematic, because the extracted netlist writes each finger of a multi-finger MOS as a device of its own (280 thin-oxide devices in each interpolator against 173). With the characterisation, a whole run would pass 45 minutes.
     - run time
     - The benches simulate parallel extracted fingers as one multi-finger call with summed widths, areas and perimeters, which the kit's model takes as an extracted multi-finger device; the capacitances stay as extracted. Each configuration starts up to 16 benches at once, so the cell benches no longer wait for the lanes.
     - ``tests/test_fingers.py``; the whole run of f5e2602 (2511 s, lanes 35.9 to 40.6 minutes, every lane run on the extracted interpolator).

   * - R33
     - The IBIS bench drove the receiver pin from an ideal source with pad_n held by its termination alone, and both CTLE stages' boost bits from ideal sources on shared nets, so C_comp was taken single-ended (183.9 fF at tt) where the transmitter drives the pins in antiphase.
     - IBIS C_comp 14 fF low
     - Both pins are driven through the transmitter's 50 ohm and 200 fF with pad_n at the idle level, each stage's boost bits through their 1 kohm logic drivers, and C_comp is taken at 8 GHz with the pins in antiphase (197.98, 205.96 and 188.68 fF at tt, ss_hot and ff_cold), with the single-ended value and one transmitter edge beside it as cross-checks.
     - ``make ibis`` on bb00650 (schematic, estimated pad capacitance), named beside each table of ``model/vicinal_rx.ibs``; ``tests/test_ibis.py``.
   * - R34
     - The ``.ibs`` named four AMI executables of which only the 64-bit Linux one is built, kept itself and the ``.ami`` apart from the library, and carried nothing that tied its tables to the bench and cells that made them.
     - the IBIS-AMI view does not load as shipped, or ships stale tables
     - One Executable line, checked against ``model/Makefile``; ``make -C model`` puts the ``.ibs``, the ``.ami`` and the library in one folder; a digest of the bench's inputs is kept in each run and in the ``.ibs``, and the three corner runs must share commit and digest.
     - ``tests/test_ibis.py`` (the shipped file comes from the current bench and cells, names only the built library, loads with pyibis-ami's parser with every named file beside it, and ten truncated or garbled copies fail).
   * - R35
     - The sampler offset row read 10.24 mV on eight seeds, and eight samples leave sigma uncertain by about 35 %, so the miss could have been the draw.
     - sampler_offset
     - Seeds 1 to 16 read 10.39 mV (mean 0.42 mV, sigma 3.32 mV) with one regeneration instance a side, so the miss stood and sigma had to come down. The regeneration pair now has two single-finger instances a side (the fifth attempt in the design failures): 7.886 mV on the row's eight seeds, and 9.56 mV on seeds 1 to 16 (``make sampler-seeds`` on 2c95a75), 0.44 mV inside the limit.
     - Row ``sampler_offset`` (bench ``sampler``, eight seeds at tt); ``make sampler-seeds`` (doc/long_runs.md).
   * - R36
     - A short transistor run or a model run with no errors could be read as a measured error rate.
     - misleading figure
     - ``make prbs31-long`` counts 512,000,000 PRBS31 bits on the model with the RTL's own checker and states that no error bounds only the model's rate, and ``make ber`` prints the model's estimate as a logarithm with the RJ (1.0 ps rms), noise (1.607 mV rms) and offset (10 mV) it assumes and the RJ that would reach 1e-12 (3.19 ps rms).
     - ``tests/test_sweeps.py`` (a Gaussian tail at a known Q, both orders of every worst, garbled inputs); doc/long_runs.md.
   * - R37
     - At a bcs resistor corner and 27 C or hotter, the interpolator's idle common node rises to 1.334 V (ff_hot_lv) and 1.349 V (ss_bcs) with every unit on one side, because only the 12 uA keeper holds it through the two 50 kohm rhigh resistors, and 64 unit switches and both keepers exceed 1.32 V. No locked corner shows it (ff_cold reads 1.294 V, 26 mV inside).
     - overstress at a legal corner
     - None yet. The node must be held below 1.32 V at the bcs resistor corner, weighed against the keeper attempts that stalled the lane's operating point (interpolator sign switches in the design failures).
     - ``make crossed`` (bench ``pi_op`` at ff_hot_lv and ss_bcs, extracted); pending ``crossed_pi_op_ff_hot_lv`` and ``crossed_pi_op_ss_bcs``.
   * - R38
     - The clock buffer deck with samplers on its clocks finds no operating point at ss_bcs, and the dmx12 deck none in its clock-low state there, while each block alone converges; the lane's own operating point at such a corner has not been run.
     - a corner not shown
     - The clock buffer deck starts its transient from ``.ic`` on every tail, latch, collector and follower node (values from its own operating point at tt), with its bias gates guessed by ``.nodeset`` so that each corner solves its own mirrors, and reads its figures 2 to 3 ns after the clock starts, as before. The dmx12 deck has ``.option noopiter``. The lane's own operating point at ss_bcs has still not been run.
     - ``make crossed`` on the working tree of 49217d0 with the two deck changes: 49 of 49 runs within their limits, ``clkbuf_tran`` 0.567 Vppd on ckd and ``dmx12_op`` Vce 1.154 V in both clock states at ss_bcs, every figure at the six other corners within 1.1 mV of the old deck (``doc/crossed_corners.md``).
   * - R39
     - The div2 block deck found no operating point at ss_hot: each bias pin is fed by an ideal 100 uA source into a diode-connected mirror that starts at 0 V, so the first Newton step overflows the HBT self-heating node to NaN, and gmin stepping, source stepping and the transient operating point all start from it.
     - blocks a corner
     - The block deck guesses its seven bias pins at their mirrors' level, and bench ``div2`` takes the lane deck's own guesses. The other div2 block decks (``div2_chain``, ``div2_range``, ``div2_start``) still start their bias pins at 0 V and were not run at ss_hot.
     - ``benches/blocks/div2_tran.sp`` at ss_hot (550 mVppd, 50.0 % duty, 87.9 degrees) and tt (unchanged); bench ``div2`` at every corner.
   * - R40
     - The lane top loads ck1g with 100 um of route only, and the lane and div2 benches hung eight dmx12 on ck2g and nothing on ck1g, while in silicon one 0.6 mA div2 follower drives ck2g into div3 and four dmx12_2ma, and ck1g into eight dmx12_2ma, the decimator and c2c_clk. The demux and pairing benches drove both clocks from pulses with 30 to 60 ps edges. With the silicon loads ck1g has 102 to 150 ps edges (ff_cold to ss_cold), and at tt crosses 86 ps after the 4 GHz i clock, 9 ps after e4g0 and e4g1 change, where the pulses gave 62 ps.
     - the second demux rank is timed on clocks faster than it gets
     - The div2 bench hangs the silicon cells behind the lane (``decks.second_rank``: the second rank on the inverted ck2g, and on ck1g the third rank, the decimator and c2c_clk held in reset, with 150 and 300 um clock trunks), and the pairing bench takes ck2g and ck1g from the second and third div2 with all twelve dmx12_2ma, the decimator and c2c_clk on them. div2 is unchanged, because the demux, decimator and slice decks took 150 ps clock edges at ss_cold (the demux deck also at ss_hot) with 0 errors. The lane bench hangs every one of those cells on its clocks as its clock input stage with its bias (``decks.second_rank(clock_stages=True)``, ``benches/parts/clock_loads.sp``), each d4g output into a second-rank data pin and each e4g output into the decimator's whole input filters, because the whole second rank took the lane's operating point from 37 s to about 250 s.
     - Bench ``div2`` at every corner on 6a1c9ad; bench ``pairing`` on the dividers at tt, ss_hot, ss_cold and ff_cold (0 of 32 each, e102bff) and at tt in the whole run; the lane bench with the silicon loads at ss_hot by hand (0 errors in 512, 724.2 mVppd, 0 breaches); the lane bench at tt by hand with the second rank and the decimator whole and the ck1g cells as their clock input stages (``benches/parts/clock_loads.sp``, within 0.5 % of the whole cells' clock load at tt, ss_hot and ff_cold): every lane and slip row met, but an operating point of about 250 s against 37 s; every cell as its clock input stage (the decimator's within 0.3 % of the whole cell's clock load at tt, ss_hot and ff_cold): the lane bench by hand at tt and ff_cold with every row met, and every lane row at every corner in the whole run of 599969e (design failures, second demux rank on the lane's clocks); ``tests/test_decks.py`` and ``tests/test_pairing.py`` (each ck2g and ck1g load present once, the stand-ins once each, the decimator's stand-in with the cell's clock devices and filters, the pairing clocks from the dividers).
   * - R41
     - The loop filter's move, the code stepper (step, position adder, 32 - s for odd quadrants) and the thermometer decoder ran in one clk125 cycle and missed the kit's slow corner by 0.77 ns after routing.
     - setup_slack_slow
     - A register on the filter's move, weight registers that take a step by shifting their own contents, and a word's 128-bit error count summed over two words. The move register adds one word of loop latency, and SLIP waits two words before it checks the lag, which otherwise reads a stale lag. The routed logic of ac12d42 has +0.628 ns of setup and +0.077 ns of hold at the slow corner, and +2.923 and +0.073 ns at the fast corner.
     - The logic bench (12 cases, 0 failures) and the reset bench on the new logic; bench ``model`` at every corner in the whole run of ac12d42 (latency 20.48 to 20.87 ns, spread 0.038 to 0.150 UI, 330 to 360 ppm, 0.70 UIpp); the stock flow by hand on ac12d42 (0 violations); pending flow rows (R42).
   * - R42
     - The stock flow's detailed routing left 5,206 violations after its first iteration, mostly Metal2 shorts and spacing, although global routing ended with no overflow, and took 52 minutes (68 CPU minutes) on four threads. Global routing gave Metal2 49 % of the demand while every pin already takes a minimum-area Metal2 pad in a band across each row, and pin access on rows of abutting cells took about 4 CPU minutes each of the three times it runs.
     - the flow does not fit a whole run
     - Layer adjustments of 0.85 on Metal2, 0.5 on Metal3 and 0.15 on Metal4 and Metal5 (``flow/fastroute.tcl``) and one site of padding beside every cell. The whole flow then takes 16.9 minutes on three threads (40 CPU minutes) with 2305, 251, 163 and 0 violations. Same-net notches between a Via2's Metal2 pad and a jog one track away still cost the later iterations. On a machine with 32 MB of L3 cache the flow takes 21.6 CPU minutes (7.7 minutes on four threads), and the bench is in the lane configuration.
     - Bench ``flow`` in the lane configuration (rows ``flow_violations``, ``setup_slack_slow``, ``hold_slack_slow``, ``setup_slack_fast``, ``hold_slack_fast``, ``flow_derate``); by hand on 5222f11 (``signoff sim``, four threads, 7.7 minutes): 0 violations, +0.578 and +0.042 ns at the slow corner, +2.802 and +0.047 ns at the fast corner, 5 %; ``tests/test_flow.py``.
   * - R43
     - The slice, decimator and demux decks printed ``soa_warnings`` but no row read it, so an overstressed device in ``c2c_clk``, ``c2c_slice``, ``decim`` or ``dmx12_2ma`` passed, and the sampler's deck probed nothing. The decks also counted in three ways (signed or absolute Vce, with or without Vbe, none with the kit's HBT warnings), and their generated probe blocks (7,700 lines in the slice deck) missed a device added to a cell until they were regenerated.
     - overstress not gated
     - One post script, ``benches/oxide.py``, finds every thin-oxide MOS and HBT below the cells under test in the run's own netlist and reads each \|Vgs\|, \|Vgd\|, \|Vds\|, \|Vgb\|, \|Vce\| and \|Vbe\| from the run's saved node voltages, counting each device and quantity over its limit once with the kit's warnings. A missing node, vector or file fails the run. Rows ``slice_soa``, ``decim_soa``, ``demux_soa`` and ``sampler_soa`` gate it at 0.
     - ``tests/test_oxide.py`` (each quantity alone, the kit warning, missing and garbled inputs, each deck's saved nodes against its cells); the four benches by hand at every corner (``signoff sim``, schematic), every earlier figure unchanged and 0 breaches.
   * - R44
     - The keeper ``xmj1_17`` of ``c2c_clk``'s divide-by-4 reaches \|Vds\| 1.3181 V at ff_cold, 1.9 mV inside 1.32 V, because its drain undershoots vss by about 58 mV on the stage's edges.
     - margin too thin
     - None yet. The stage's edges or the keeper's coupling want softening, as the ck250 feedback inverter's were.
     - Row ``slice_soa`` at ff_cold (``benches/oxide.py`` names the device and its worst value).
   * - R45
     - The IBIS-AMI receiver did not run as shipped: with the ``.ami``'s defaults AMI_Init returned 0 because the parameter file it names was not shipped, and AMI_GetWave read one sample past its history when neither CTLE stage had a delay (boosts 3 and 2 at tt, and 4 and 4).
     - the IBIS-AMI view does not load as shipped
     - The library carries the typ, min and max parameters of the model bench runs at tt, ss_hot and ff_cold (generated, naming each run), selected by the ``.ami``'s ``corner``; the newest sample is passed alone when the delay leaves no fraction; five ``[AMI Test Configuration]`` blocks with generated golden files. Init stays linear and GetWave limited, GetWave being the figure of record (2 to 88 % below the linear peak to peak at 200 mV, model description, IBIS-AMI receiver).
     - ``tests/test_ami.py`` (the ``.ami``'s defaults alone, each corner against its run, a ``-D_GLIBCXX_ASSERTIONS`` build at boosts 3, 2 and 4, 4, check-ami passing all five configurations, and a changed, short or missing golden file or an ``.ibs`` without configurations failing); ``tests/test_ibis.py``.
   * - R46
     - The budget's data-minus-edge INL paired the edge interpolator 32 codes below the data interpolator where the logic drives it 32 above, and the model bench passed one curve twice, so neither the edge interpolator nor mismatch entered the budget (0.54 ps at tt).
     - eye width optimistic
     - INL_d(c) - INL_e(c + 32). The 20 degree stand-in that first took the place of the edge curve was replaced by the measured mismatch pair (R58).
     - ``tests/test_budget.py`` (6.94 ps for +10 at data code 40 and -10 at edge code 72, both signs, both orders of unequal curves, the stand-in's bound); bench ``model`` at tt (7.49 ps, 0.415 UI) and ff_cold (7.38 ps, 0.466 UI).
   * - R47
     - The logic bench applied the codes one ck250 cycle after the edge where the logic drives them, and the logic description's loop latency (8 cycles) carried that cycle.
     - loop results pessimistic by half a word
     - The model takes the codes for the present edge (``model_codes``) apart from the next edge (``model_edge``), and the testbench gives the codes first; the latency is stated once from the chain (7 cycles, 3.5 words).
     - ``tests/test_model.py`` (a code step after edge k moves every sample of the group that starts after it and none before; the old order misses that group's first sample); logic bench 12 cases, 0 failures; reset bench 0 unknown outputs.
   * - R48
     - Each quadrant change pulls one sign-switch gate and its hold capacitor down into vlo, about 0.15 pC, so vlo rises by about 0.11 V and returns over about 14 ns, and the off switches' Vgs rises with it (0.09 V at ss_hot becomes about 0.2 V).
     - minor
     - None. A quadrant's first code puts no unit on the pair that changed sign, and the next codes settle before they are read. The off switch's leakage at the raised Vgs was not measured.
     - Bench ``pi`` at every corner on the extracted layout (INL 3.03, 5.11, 6.01 and 3.43 degrees at tt, ss_hot, ss_cold and ff_cold, 0 monotonic violations, hand runs on 327465c).
   * - R49
     - The characterisation's settled deck reached each quadrant change by a jump of thirty codes inside one quadrant (1 to 31, 33 to 63, 65 to 95), and the slow settling after such a jump left code 95 2.8 ps early at ss_cold, so the largest step read 5.17 ps and the model's eye width 0.2381 UI against 0.25 in the whole run of 217ced6.
     - eye width pessimistic, a met row lost
     - Each quadrant runs as a deck of its own from the operating point at the last code of the quadrant below, one code at a time into its first two codes, as the loop moves (``quadrant_schedules``). Hand decks at ss_cold read code 95 at 27.99 ps one code at a time from 92 and 25.18 to 27.37 ps over 5 ns after the jump.
     - ``tests/test_characterise.py`` (each quadrant deck walks one code at a time into its quadrant, and each code is read after its own hold); bench ``model`` at every corner in the whole run of 5222f11 (largest step 1.32 to 2.27 ps, eye width 0.344 to 0.468 UI).
   * - R50
     - The two lane transients of a bench (and the slip run at tt) ask for the same block operating points from threads of one process, and the cache was checked under a lock that was let go before the run, so two threads ran one state deck into one folder and the lane at ss_hot failed in the whole runs of aff2bec and 217ced6.
     - a lane corner lost
     - One lock a block state, with the cache checked again under it.
     - ``tests/test_opguess.py`` (four threads asking one state run its deck once, and another state is not held behind it; the unlocked code fails it); the lane bench at every corner in the whole run of 5222f11.
   * - R51
     - The lane and model benches shared characterisation runs through a folder keyed by deck text, so one bench's figures came from the other's runs.
     - benches not independent
     - The folder is gone: each bench runs every deck it reads in its own folder. The whole run costs about 40 CPU minutes more (the model bench's own characterisation, 9 to 11 CPU minutes a corner).
     - ``tests/test_spice.py`` (a run writes only its own folder); the whole run of 5222f11 (1809 s, 231 CPU minutes, ``doc/cpu_plan.md``).
   * - R52
     - The stretch figures ``ppm_tracked`` (360) and ``sj_tolerance_uipp`` (0.7) read the same at every corner, and the bench printed no sign of whether its scan had missed, so a figure at the top of its scan could pass for a margin.
     - stretch figures unreadable as margins
     - The logic bench prints the first value that each scan missed, and the model bench prints it beside the figure, or that the figure is a bound where the scan passed to its top. The scans were already stopping at a miss: 390 ppm (both signs) and 0.8 UIpp at 10 MHz missed at every corner in the whole run of 5222f11.
     - ``tests/test_lane.py`` (a miss named, a bound named, a miss at or below the passing figure failing); bench ``model`` at every corner.
   * - R53
     - The benches moved the interpolators' codes from ideal sources with 20 ps edges through 1 kohm, bench ``pi``'s sweep never crossed a quadrant, and no bench moved the codes as the logic does. The slip run at tt counted 71 thin-oxide breaches at the unit inverters, and a stepping run at ff_cold found the minimum select inverters 0.09 V over vdd and the on switch gates at 1.328 V of \|Vgb\|.
     - overstress while the codes move
     - Every code line that moves comes from the kit's sg13g2_buf_2 along 200 um of Metal3. The select inverters are four times and the unit inverters twice the minimum. Bench ``pi`` adds a stepping run (steps of 4 round the circle, steps of 1 across each quadrant change, a reset's jump from 95 to 0) with every oxide probe. A 300 fF hold capacitor on the switch gates was tried and withdrawn, because its charge into vlo slowed each quadrant change (design failures, oxide stress while the codes move).
     - Rows ``pi_step_soa`` (every corner, extracted), ``pi_op_soa`` and ``slip_soa`` in the whole run of 884715e (0 at every corner, worst 1.319 V at ff_cold); ``tests/test_decks.py`` (a moving line runs through the buffer and its route, a held line is the driver at rest, the buffer is read from the kit).
   * - R54
     - In RESET and at rst_n the code register loaded the start code in one update, so from code 0 to 92 both quadrant bits changed and 28 units switched at once, on the clock that the data interpolator's own dividers make. The logic bench counted code faults only after each restart, and the model stopped judging the codes across one, so the jump was never counted.
     - a runt ck250 or clk125 edge in silicon
     - RESET sets the phase accumulator to the start code the shorter way round, and the stepper walks there at its usual rate and quadrant rule (at most 64 codes, 19 updates). ACQUIRE starts once the data code is there (RESET lasts 17 to 22 words). A power-on input ``por_n`` alone resets the code flops, so a later rst_n or restart leaves them where they are. The model judges the codes across a restart. The walk first took its distance from the present code, so a walk of exactly 64 codes that began after a step the other way turned back and forth without end (retrain 0 at ss_hot and ss_cold in the whole run of 17a7551, ``latency_retrains`` 9 of 10); the distance is now taken from the code after the load's own step.
     - Logic bench cases ``reset_run``, ``retrains`` and the new ``retrain_far`` (64 codes from the locked code), with code faults counted over each whole case: 13 cases, 0 failures, 0 code faults (the register of 6819d98 fails all three); ``tests/test_model.py`` (a one-update load across a restart counts in both directions, the walk between the same codes does not); the reset bench with a later rst_n alone (0 unknown outputs); bench ``flow`` by hand on 0d5123a (0 violations, +0.657 ns setup at the slow corner); ``tests/test_logic_walk.py`` (the ten retrains on the ss_hot model of 17a7551, which the walk of 0d5123a fails).
   * - R55
     - The fourth fault, a CTLE capacitor left off its switch, could not move a row of the model, because the boost choice re-equalised with the smaller capacitors. Its replacement, the data interpolator's quadrant-select lines crossed in the lane top, folds the phase table, and bench ``model`` then stopped with an error (a crash is no catch) because the table did not turn once over the codes. The budget's largest step also took only forward steps, so a step back was not counted.
     - a circuit slip that the model's rows would not show
     - ``tests/faults/pi_quadrant_crossed.patch``. Bench ``model`` counts the data clock's turns, and where the table does not turn once it prints the eye width from the clock's own steps, INL and duty error with no dither or noise, an upper bound, and no loop figures. The largest step takes the magnitude of every step. Bench ``model`` runs its four clock decks before the rest of its characterisation and ends after them on a table that does not turn once, so the fault costs each corner its clock decks and runs in every whole run.
     - ``fault_pi_quadrant_crossed`` in every whole run; bench ``model`` at tt on a patched copy of f07a3fb by hand (``eye_width`` -4.41 UI, 2.05 minutes); ``tests/test_params.py`` (turns of a working, reversed, doubled and folded table; a folded table kept as measured) and ``tests/test_modelbench.py`` (a step back counted, a folded clock's budget with no ISI, dither or noise).
   * - R56
     - Bench ``pi`` read each code one period after its step, while a code acts 140 to 270 ps after it through the logic's buffer, its route and the unit switches, so the first crossing read was often the code before. At tt codes 2 to 31 read 0.5 to 1.7 degrees low, and ``inl_difference_deg`` read 2.95 degrees against 0.51 once settled.
     - INL and step figures partly wrong
     - Each code's settling counts from two periods after its step, and each code is then read over one period (both crossings of a code had agreed within 0.08 degrees).
     - ``tests/test_pi_bench.py`` (no code is read before three periods after its step); ``make pi-seeds`` on 5f494cd; bench ``pi`` at every corner in the whole run of 8c9bee5 (INL 3.43 to 5.44 degrees, 0 monotonic violations).
   * - R57
     - Each quadrant change fell on the join of two of bench ``pi``'s runs, where a part's first code is held from the operating point, so the largest step (6.8 and 6.2 degrees from code 31 at ss_cold and ss_hot) could have been a settling error.
     - step figure unproven
     - Each part starts one code below its quadrant, so every quadrant change is stepped inside one run and the code below it is read in two runs; the bench prints ``join_difference_deg`` and the step across each quadrant change.
     - ``tests/test_pi_bench.py`` (the parts' codes, the join figure with a known answer in both orders, missing and doubled codes failing); bench ``pi`` on 5f494cd at tt and ss_cold (joins 0.32 and 0.31 degrees, quadrant steps 4.67 to 4.72 degrees at ss_cold, both inside one run); the whole run of 8c9bee5 (joins 0.26 to 0.36 degrees at every corner).
   * - R58
     - The budget's edge curve was the data curve plus a 20 degree stand-in, while the widest pair of measured mismatch samples differs by 38.20 degrees peak to peak.
     - eye width optimistic by about 0.08 UI at tt
     - ``make pi-seeds`` writes ``model/pi_mismatch_tt.csv`` (generated, with the hash of ``ip/pi.sp`` and ``layout/pi.py``): each interpolator's curve is the corner's own data-clock INL plus one sample's deviation from the mean of 16 samples at tt, data and edge from two different seeds chosen for the widest difference (seeds 2 and 1). Bench ``model`` fails on a missing, garbled or stale file.
     - ``tests/test_pi_mismatch.py`` (the pair choice in both orders, never a seed with itself, a changed source failing, garbled and missing files), ``tests/test_budget.py``; bench ``model`` at tt on af43a1f (12.39 ps, 0.3267 UI) and at every corner in the whole run of 8c9bee5 (12.38 to 12.40 ps, eye width 0.342, 0.271, 0.318 and 0.391 UI).
   * - R59
     - Seed 12 of ``make pi-seeds`` reads 19.70 degrees of INL against 15, a smooth dip over codes 45 to 82, deepest at code 64, with a 68 mV mean offset of the output there against under 6 mV at codes 32 and 96. It points to the mismatch draw of the -I core pair, which was not traced to devices.
     - phase error in about one lane of sixteen
     - None yet.
     - ``make pi-seeds`` on 5f494cd (``doc/long_runs.md``); pending ``pi_inl_mismatch_16_seeds``.
   * - R60
     - The model's eye sat 14 to 20 % below the transistor lane's at every corner, always low. Each CTLE stage was limited by a tanh fitted to its DC sweep with a gain of its own (1.318 at tt against the ac fit's 1.11), and the degenerated pair stays nearly linear up to a sharp knee that no tanh follows, so the model's stages settled about 12 % low at full swing. Step decks at 0.2 V agreed within 0.5 mV and 1.2 ps, so the linear response, the sampling instant and the eye measurement were not the cause.
     - model pessimistic, 0.4 % inside the 20 % row at ss_cold
     - Each stage is limited by its own DC sweep, stored as a table of output against linear output with the small-signal gain at zero taken from the sweep, so no shape is fitted.
     - ``tests/test_fit.py``, ``tests/test_params.py`` and ``tests/test_model.py`` (the table's ends, its middle, unequal knees, garbled tables); on the saved waveforms of the whole run of 884715e 2.1, 4.2, 3.2 and 1.8 % (offline); bench ``lane`` at tt on 2871ea9 (1.07 %); row ``eye_agreement`` in the whole run of 8c9bee5 (1.07, 4.23, 2.18 and 1.43 % at tt, ss_hot, ss_cold and ff_cold).
   * - R61
     - Three whole runs of 49217d0 alone on 8 cores took 2336 to 2667 s and 288 to 327 CPU minutes, over the 30 minutes and 220 CPU minutes a whole run may take. Bench ``pi`` ran at the same four corners in both configurations (45 and 27.6 CPU minutes), the clock decks of the lane and model benches took 61 CPU minutes, and a limit on running simulators saved less than the machine's spread. The fourth fault and the second demux rank had been kept out of CI for that reason.
     - CI over its time
     - Every interpolator row stands in ``signoff/pi.toml`` alone (the locked ``pi.limits.toml`` holds them), so the lane configuration runs no bench ``pi``. The data clock runs as four quadrant decks at a 2 ps step ceiling with each code held to its settling (34 ns a corner against 51 ns, every crossing within 0.04 ps of the 1 ps ceiling), and bench ``model`` runs them first. The demux deck's four slices stand as their input capacitance (15 s against 108 s at tt, every figure the same). Bench ``pi``'s stepping hold and mismatch start were cut to their measured settling. KLU was tried and kept out (design failures, clock decks on the KLU solver).
     - The whole run of 599969e alone on 8 cores: 3086 s and 379 CPU minutes (``times`` in ``.ci/run``), still over both bounds with the fourth fault, the second rank's clock stages on the lane's clocks and the interpolator's rows at three temperatures in it; pending ``ci_run_time`` keeps the best figure and the attempts (``doc/cpu_plan.md``).
   * - R62
     - ``make setup`` failed for a new user with ``/usr/local/bin:/usr/bin:/bin`` as PATH, because Debian's own Python 3.13 is externally managed and pip refuses.
     - set-up fails on a fresh machine
     - ``make setup`` makes ``build/venv`` from the ``python3`` on PATH (installing ``python3-venv`` where the module is missing) and installs ``requirements.txt`` there; every target and ``.ci/run`` run that environment, and ``check-ami`` is found beside its interpreter.
     - The whole runs of cc90452 and 599969e from fresh clones with an empty HOME and ``/usr/local/bin:/usr/bin:/bin`` as PATH (Python 3.13).
   * - R63
     - ``doc/bathtub.png`` showed 0.511 UI at tt and 0.465 UI at ss_hot where the run of record gives 0.342 and 0.271, and the eye and training plots also came from earlier runs.
     - a datasheet figure that disagrees with its table
     - ``make plots`` draws the eye, bathtub and training plots from the last ``signoff run`` in ``build/signoff`` (the training from that run's tt parameter file), and each title names the run (``RUN``, the commit by default); a plot without a named run fails.
     - The plots of the whole run of 599969e, each titled with it.
   * - R64
     - At the fast process with bcs resistors, capacitors and HBT, 105 C, vcc 2.625 V and vdd 1.26 V (inside the specification's envelope, at none of the four corners), the interpolator side with no units (n_i or n_q at codes 0, 32, 64 and 96) carried only its 12 uA keeper through the two 50 kohm rhigh resistors and settled at 1.34 to 1.35 V, over the oxide limit for the 32 unit switches and the keeper (a hand deck of the review). ``pi_op`` judged each corner at its own temperature only, and the stepping run held a code 0.375 ns.
     - overstress inside the envelope
     - Both keepers are 50 uA (w 4 um in two fingers), drawn. ``pi_op`` judges every state at -40 C, the corner's own temperature and 105 C with each corner's process and supplies, and the stepping run holds each quadrant's first code 10 ns the first time it meets it. The lane's blocks take their guesses from each block's own operating point, so the lane's operating point starts from the new idle level.
     - Row ``pi_op_soa`` (at every corner at both temperature ends, extracted) and row ``pi_step_soa`` in the whole run of 599969e; by hand on the working tree of cc90452: ``pi_op`` at ff_cold's process and supplies, n_i at 0.941 V at 105 C, worst probe 1.260 V, 0 breaches in 232 states; bench ``pi`` at ff_cold, quadrant steps 3.73 to 3.80 degrees against 2.47 to 2.52, INL 4.06 degrees; the lane bench at tt and ff_cold with every row met (design failures, interpolator idle node at the hot, fast, high-supply end); ``tests/test_pi_op.py`` and ``tests/test_pi_bench.py``.
   * - R65
     - With vdd absent and vcc up, the interpolator's select drivers and vlo have no supply and the sign-switch gates sit near 0 V under emitters at 1.39 to 1.62 V (a hand deck of the review), and no supply order was stated.
     - oxide stress at power-up and power-down
     - The datasheet states the supply order: vdd up before vcc and vtt, and down after them. ``pi_op`` judges the one state with a supply missing that the order allows, vdd alone (vcc, the reference currents and the clocks at 0 V, each quadrant at weights 0 and 32), at every corner's process and supplies and at each of its temperatures. The state that the order excludes is not benched.
     - Row ``pi_op_soa`` in the whole run of 599969e; ``tests/test_pi_op.py`` (the states, the power-down and power-up lines of the deck); the datasheet's pins, supply order.
   * - R66
     - The demux, decimator and slice decks clocked their cells with 30 to 50 ps pulse edges, where bench ``div2`` measures 87 to 100 ps on ck2g and 102 to 150 ps on ck1g at the cell pins, so the decimator's hold margin and the cells' timing were judged on clocks sharper than silicon.
     - hold margin judged on clocks sharper than silicon
     - Each deck takes its clock from ``benches/parts/div2_clock.sp``: a smooth wave (tanh of a sine) with the 20 to 80 % edge and swing that bench ``div2`` measured on ck2g or ck1g at the locked corner nearest in temperature and vdd, crossing at the instants the decks' data expect; the lane and model benches run the same decks for their cell figures.
     - Rows ``demux_cell``, ``demux_bits``, ``demux_soa``, ``decimator``, ``decimator_bits``, ``decim_soa``, ``cmos_slice``, ``cmos_slice_bits`` and ``slice_soa`` at every corner in the whole run of 599969e (``demux_cell`` and ``demux_bits`` judged by ``benches/demux_rows.py`` from the sign-off's own runs, which the sign-off cannot judge: ``signoff/pending``); by hand at tt and ss_cold with trapezoid clocks, and at ss_hot with the smooth wave, 0 errors in 72, 32 and 72 bits (design failures, cell decks on the divided clocks); ``tests/test_decks.py`` (each shape's edge against the table) and ``tests/test_characterise.py``.
   * - R67
     - The whole run of cc90452 counted one breach in bench ``pi``'s stepping run at ff_cold: |Vgb| of 1.3205 V on a sign switch gate, kicked above vdd when the switch turns on and its source jumps from the idle level.
     - overstress while the codes move
     - The 50 uA keeper of R64 holds the idle node nearer its working level, so the jump is smaller.
     - Row ``pi_step_soa`` in the whole run of 599969e; by hand at ff_cold on the working tree of cc90452, 1.3109 V and 0 breaches (design failures, sign switch gate in the stepping run at ff_cold).
   * - R68
     - The link partner's training schedule appeared only as the logic testbench's, and the generator read like a partner.
     - lane does not train
     - Lane logic, Word alignment, states the schedule and the two streams that fail.
     - Case ``no_align``.
   * - R69
     - The two whole runs of a5082a7, with the benches of 599969e, took about 1.4 times as long on their machine, and bench lane, pi, flow and pairing met their wall-clock time-outs, which had held 1.4 times a lane bench's run of 599969e.
     - CI fails with no figure missed
     - Each configuration sets ``patience = 2``, which doubles every time-out, and the benches' ngspice runs have no fixed time-out of their own, which had stopped the slip run and bench pi's runs after an hour in the run of cf326b0. The run's cost stays unmet in ``signoff/pending`` (``ci_run_time``).
     - The whole run recorded in ``doc/cpu_plan.md``, Measured in CI.
