Design review
=============

The plan of the lane was reviewed before design work began, by reading and hand calculation
against the specification, the plan and the kit's model cards. A second reading of the plan
added two cases (R10 and R11). Each finding below states the failing case, its severity, the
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
     - Not built yet: the ``slice`` bench (two slices on one ``c2c_clk`` from different start
       states) and the model's retrains. Pending as ``cmos_slice`` and ``c2c_clk``.
   * - R2
     - The model's eye subtracted noise and offset while the transistor eye is noiseless, so a
       100 mV transistor eye became a 62 mV model eye, 38 % off.
     - blocks eye agreement
     - Both eyes are the inner opening over the same PRBS7 bits at the same sampling instant,
       with no noise or offset. Noise and offset enter only the 1e-12 figures.
     - ``lane`` measures the transistor eye with ``vicinal.eye.eye_height`` (tested on the
       one-pole known answer). The model side is not built yet (pending ``eye_agreement``).
   * - R3
     - The jitter budget undercounted dither, the data-minus-edge INL and residual ISI, giving
       0.19 to 0.23 UI of eye width.
     - blocks eye width
     - Kp of a quarter code through a fractional accumulator, each interpolator designed to
       8 degrees of INL, the INL difference budgeted at 20 degrees peak to peak.
     - Not built yet: the model's ``eye_width`` and the logic bench's dither. The ``pi`` bench
       script ``benches/blocks/pi_sweep.py`` prints the schematic INL.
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
       was tried and needed about 600 um at ss_cold. The lane bench also probes |Vgs| and
       |Vds| of every thin-oxide MOS.
     - ``benches/blocks/ctle_ac.sp`` at ss_cold and ff_cold (peaking per code), and
       ``soa_warnings``.
   * - R6
     - One thermometer unit per step limited the codes to 1 or 2 a word, short of the 2.46 a
       word that 300 ppm needs and of the 4 a word that ALIGN needs.
     - blocks tracking and ALIGN
     - Up to 4 codes a word update with every unit of a step switching at once. The quadrant
       is Gray-coded and sets only the signs, and the weight counts units on the Q pair, so a
       quadrant change moves no current.
     - ``tests/test_picode.py`` checks the code map. The logic bench cases at +300 and
       -300 ppm and the glitch test at a quadrant boundary are not built yet (pending).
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
     - The planted slip is an rppd with w and l swapped (about 1.4 kohm a leg).
     - Not built yet: the fault entry on ``return_loss`` (pending ``fault_rppd_swapped``).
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
     - Not built yet: pending ``edge_pairing`` and ``lane_edge_outputs``.
   * - R11
     - LOCKED needs a phase code that stays within a few codes, but at 300 ppm the code moves
       2.46 codes a word, so ACQUIRE times out while the loop tracks. A ppm trial that locks
       at 0 ppm first hides this.
     - blocks lock with offset
     - The lock detector is to judge the code's spread after removing the advance due to the
       integral term, and every ppm trial is to start from RESET with the offset applied and
       reach RUN.
     - Not built yet: pending ``lock_with_offset`` (logic bench).
