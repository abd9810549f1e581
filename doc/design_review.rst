Design review
=============

The plan in Architecture of the pipelined ADC was reviewed before any design
work, and a second set of cases was raised against the plan and the
Specification afterwards. Each finding below gives the failing case, its
severity, the fix or the reason there is none, and the testbench or run that
covers it. Each figure comes from the testbench named beside it, at the
revision that landed its fix, unless the row names a later run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At vin = +0.8 V with d1 = 3 and pn = +1 the residue is 0.25 V, 0.93 V
       at the SAR input against its ±0.8 V range, and clipped samples bias
       the calibration.
     - blocks chain_ramp_error and residue_inverse_error
     - Full scale is ±7/8 Vref (±0.7 V), so every sub-range keeps the
       residue within ±0.17 V. The output saturates beyond full scale.
       Samples with the SAR code at either end are left out of the
       calibration averages (calibration logic, not built yet).
     - chain prints the largest residue as a fraction of the SAR range on
       its ramp (row sar_overrange_margin) and converts two samples at
       ±1.05 Vref after the ramp (row overrange_saturation): 0.69 to 0.76
       of the range, and no unsaturated output at any corner. The 0 dBFS
       model record comes with the model.
   * - R2
     - A constant-gm bias moves gm/Id of the pair by 2x over the corners, so
       the full-steering output falls below 1.1 V at ss_cold, the input
       devices reach triode at ss_hot and a sink-only CMFB has no gain there.
     - blocks residue_inverse_error at ss_cold
     - The amplifier is sized at ss_cold for range (I_tail R_L of at least
       1.1 V at every corner, gm/Id at most 9 at ss_cold), with a CMFB whose
       PMOS injectors source and whose NMOS sinks let it pull down.
     - ra_gain prints gm_id (4.2 to 8.0) and itail_rl_v (1.14 to 2.11 V);
       cmfb_loop prints injector_ua (-0.5 to 121 uA) and output_cm_v (1.11
       to 1.17 V); residue gives 0.15 LSB at ss_cold and 0.19 at ff_cold.
   * - R3
     - With s = r/(Vref/4) the a3 and a5 loops take 9e7 and 8e9 samples, so
       a model record sized from the a1 loop fails model_sndr.
     - blocks model_sndr
     - s = 16 r with one step mu, e_5 eight integer bits wider, model record
       of 5e7 samples with SNDR withheld unless a3 has settled.
     - The engine's testbench against a preset cubic checks every update
       against a real-arithmetic reference (39 of 39) and a1 within 1.5% of
       the inverse after 7000 conversions at a raised step. The model
       (make convergence, 2e8 samples) reaches 59.0 to 59.3 dB at every
       corner, within 3 dB of its last value after 5e6 samples at tt and
       3.5e7 at the other corners. In the 5e7-sample record of CI, a3 still
       moves 3.6 to 5.6% over the last tenth at tt, ss_cold and ff_cold,
       because it follows the slow offset register, so model_sndr is
       withheld there and stands on the pending list (model note).
   * - R4
     - The SNDR budget left out the 9-bit SAR quantisation, the full PN-unit
       mismatch and the previous residue left on the SAR top plates.
     - costs margin
     - Budget redone at 541 uV rms (58.2 dB). The SAR top plates are shorted
       and the bottom plates reset to vcm in cycle 9, before tracking.
     - ra_memory (row residue_memory) alternates the residue between ±full
       scale and compares it with a steady one: at most 0.009% at any
       corner. The model part comes with the model.
   * - R5
     - An offset after the amplifier's nonlinearity leaves 3 a3 o Dres^2,
       which no odd coefficient removes.
     - costs margin
     - Offset register o subtracted from Dres before the polynomial.
     - Built in the calibration engine; its testbench checks every offset
       step against the reference. The logic bench around the model
       converges the register to a 21 mV SAR offset within 0.04% at a raised
       step and shows it held while a3 is negative; the model's die carries
       the same offset at every corner.
   * - R6
     - Test-mode a1 converges to the chord at ±Vref/16 and is quantised to
       two residue levels, 1.9 to 2.4% from 1/beta1.
     - costs margin on test_mode_a1
     - Error budgeted at 2.5% of the 3% limit.
     - test_mode, the model with the calibration logic in test mode against
       beta1 of the schematic stage: 0.55 to 0.99% at the four corners.
   * - R7
     - Rows can pass with the circuit dead: a comparator that never toggles,
       a constant chain output, a start-up branch that never turns off, a
       frozen test-mode loop.
     - blocks honest sign-off of four rows
     - comparator_offset prints only when both decisions were seen; chain
       prints nothing unless the fitted gain is within 5% of one and every
       d1 code occurred with both pn signs; bias_startup judges the design
       current with the start-up branch under 1%; test mode restarts a1 at
       0.5 with mu = 1.
     - The benches hold these guards, and planted faults prove them:
       comparator_clock_held fails comparator_offset_sigma, startup_held_on
       fails bias_startup, test_mode_frozen fails test_mode_a1 (a1 stays at
       0.5), and pn_unit_doubled moves the model's agreement to about 21%.
       The SAR output stuck was not planted.
   * - R8
     - Strobing the comparators on the edge that opens the top-plate switch
       lets 0.2 to 2 fC of kickback, which depends on d1, into the sample.
     - costs margin, can block chain_ramp_error at ff_cold
     - The sub-ADC delays its strobe 0.3 to 0.6 ns after phi1e with an
       inverter chain (row sub_adc_strobe_delay).
     - kickback compares the sampled top-plate voltage with strobes on and
       off, 5 mV either side of each threshold (row kickback): at most
       0.017 LSB, with the strobe 0.35 to 0.54 ns after phi1e.
   * - R9
     - A corner of 128 chain conversions could take over an hour and hit the
       30-minute run limit.
     - blocks the chain rows by time-out
     - The chain converts 2 lead-in, 16 ramp and 2 overrange samples at
       every corner and 32 sine samples at tt alone, with a digital master
       clock and device bypass to save time points. Longer records are left
       to the model.
     - The whole signoff run took 15 minutes on 8 cores (62 CPU-minutes),
       the chain 15 minutes at tt and 6 to 7 minutes at the other corners.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Dropping samples with a clipped SAR code selects them by pn sign near
       full scale, so overload moves the coefficients (a5 by about 0.1 within
       a few million samples at 1% overload).
     - blocks model_sndr under overload
     - The calibration averages leave out every sample with d1 = ±3,
       whatever its SAR code, so the selection does not depend on pn.
     - The engine's testbench feeds garbage codes at d1 = ±3 and codes 0 and
       511, and the coefficients match to the bit a copy fed the stream
       without them. The overdriven sine of the logic bench is pending.
   * - 2
     - With the update moving against e_0, the offset register diverges for
       a compressive amplifier (a3 > 0), with a time constant of about 6e7
       samples.
     - blocks linearity of real parts
     - o moves with the average of e_0 while a3 is positive, and is held
       otherwise and in test mode.
     - The engine's testbench checks that the offset holds while a3 is not
       positive and in test mode, and follows the reference otherwise. The
       model case with 21 mV of SAR offset that must converge is pending.
   * - 3
     - Stray capacitance on the SAR top plates shrinks its range to
       Vref C/(C + Cstray) and shifts test-mode a1.
     - blocks test_mode_a1 and overrange margin
     - The range is measured from sar_cdac with its strays at every corner,
       and beta1 is fitted against Dres in units of that range, so 1/beta1
       refers to Dres.
     - sar_range (row sar_range): 0.928 to 0.950 of Vref over the corners.
   * - 4
     - Test mode shorted only the sub-DAC input; the sub-ADC still saw the
       external input, so d1 was 1 or 2 and every residue clipped.
     - blocks test_mode_a1 on real parts
     - The sub-ADC has a test port that forces its outputs to the d1 = 0
       code.
     - residue converts four samples with test high and ±0.3 V at the input
       (row test_mode_d1): d1 = 0 at every corner.

Review of the first landed circuits
-----------------------------------

The netlists, testbenches and notes of the first landing were read again with
short checks on the kit's models. The cases below were raised there, and the
revision answers each one. Figures are from the schematic, or from the
extracted core where the row names the residue amplifier, by the runs named
in the block notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - The sub-DAC units were 6 x 6 um, and a unit sigma of 0.47% was
       expected from the kit, which would put the outermost level 0.6 LSB
       off at 1 sigma.
     - breaks 10-bit matching
     - Units of 24 x 24 um (1.17 pF, 19 pF a side), with the input switches,
       boosters, top-plate reset, wire loads and decoupling scaled. The kit's
       own term is 4.7e-3/sqrt(w l), so the 6 x 6 um unit was 0.08% and the
       new one is 0.02%. The larger array is kept for the sampling kT/C,
       71 uV with the first array against a budget of 23 uV.
     - sub_dac_mismatch over 30 samples (rows sub_dac_level_error and
       sub_dac_pn_step_error): -0.046 to 0.035 LSB and -0.034 to 0.033 LSB
       at 3 sigma; noise_sampling 13.5 to 16.1 uV.
   * - R11
     - The amplifier's tail spread 257 to 411 uA over 30 samples at ss_cold,
       so I_tail R_L fell under 1.1 V for half of them.
     - puts residue_inverse_error at risk
     - Reference, K units and upstream mirrors in strong inversion with
       about ten times the area; the tail and its diode stay in moderate
       inversion at L = 2 um.
     - ra_dc over 30 samples at every corner (rows ra_dc_range and
       ra_tail_spread): 1.181 V at the worst sample at ss_cold, sigma over
       mean 2.56% there.
   * - R12, R18
     - The CMFB injectors carried -0.5 uA at ss_cold and the sinks ran out
       at ss, -40 C, 1.89 V; fixed sinks large enough would take the power
       over its limit.
     - breaks the loop at a corner of the range
     - Push-pull CMFB: the loop drives the PMOS injectors and, through a
       copy of their current, the NMOS sinks, above a floor from nbias.
     - cmfb_loop prints the weaker side (rows cmfb_headroom,
       cmfb_headroom_mismatch and cmfb_headroom_crossing); phase margin
       66.2 to 73.4 degrees (R24, R25).
   * - R13
     - dac_boot had no hold on its cascode node and the steering-gate stack
       nodes floated to 2.15 V at ff_cold.
     - breaks device ratings under overload
     - The cascode node is held as in sar_boot, every stack node is tied,
       and the top-plate reset is a PMOS alone.
     - dac_stress with the inputs at the rails and the overrange conversions
       (row dac_stress): 2.35 V on the first sized cut, 1.9499 V at ff_cold
       in the clean-clone CI run of 1c0b063, extracted core.
   * - R14
     - Only the +5Vref/8 comparator was searched.
     - makes the offset figure not the worst comparator
     - comparator_offset also searches the +Vref/8 comparator.
     - rows comparator_offset_sigma (outer, 4.79 mV at tt) and
       comparator_offset_inner_sigma (inner, 2.98 mV), both over 30 samples.
   * - R15
     - Supply rejection was held at typical only.
     - makes ra_psrr untrue at the worst corner
     - The row runs its 30 samples at every corner.
     - ra_psrr: 44.5 dB at the worst sample at ss_cold, the lowest corner.
   * - R16
     - The chain converted its overrange samples last, because the
       conversions after them erred by 1.6 LSB.
     - costs SNDR under blockers
     - The CMFB crosses over at 4.2 to 10.7 MHz, and the chain converts an
       in-range input right after each overrange one.
     - row overload_recovery on the chain at every corner. With the vcmi
       buffer's tail at ten units and the wider SAR comparator pair it was
       met at every corner, but that buffer took dac_stress to 1.9501 V at
       ff_cold and was returned to three units (chain and bias notes); three
       earlier changes had left 1.15 to 1.76 LSB at ss_cold, and the row
       stands on the pending list.
   * - R17
     - A strong-inversion tail would sit in triode with 0.19 V across it at
       ss_cold.
     - blocks residue_inverse_error and ra_psrr at ss_cold
     - Tail and diode kept in moderate inversion, matched by area.
     - ra_dc and ra_psrr over 30 samples at every corner.
   * - R19
     - The larger array raises alpha from 0.9 to about 0.97 and beta1 with
       it.
     - costs overrange margin
     - Amplifier gain aimed at 3.6 to 4.1; alpha came out at 0.985.
     - row sar_overrange_margin on the chain at every corner; ra_dc sweeps
       ±0.17 V.
   * - R20
     - A row on the largest raw level sat on its limit for many seeds.
     - makes CI depend on the seed
     - Levels are measured against their best-fit line, and the mean
       element step against the PN unit separately.
     - sub_dac_mismatch, two rows.
   * - R21
     - The 1 ns rule was read as including the 50 ohm source, the reference
       decoupling had two sizes, and the SAR array's mismatch was missing
       from the budget.
     - costs clarity and margin
     - The switch path alone is held under 1 ns (0.55 to 0.85 ns at the slow
       corners); the reference decoupling stays 20 pF, sized by a settling
       run; the SAR array's mismatch goes into the model, which draws 30
       arrays of 2 x 2 um units from the sigma measured at each corner and
       converts with the worst.
     - sub_dac_mismatch prints the reference settling (row
       sub_dac_reference_settling, 4.3 to 7.5 ns to 0.1 LSB).
   * - R22
     - The schematic wrote fingered devices as one wide device, in another
       model bin, and gained 2.5 to 4.5% more than the layout.
     - blocks test_mode_a1
     - Every device written as drawn.
     - test_mode, against the schematic stage: 0.55 to 0.99%.
   * - R23
     - The sub-ADC latches and the SAR sampling booster passed 1.95 V at
       full scale.
     - breaks silicon reliability
     - NOR stack ties, StrongARM outputs shorted in reset, and the sub-DAC
       booster's edge protections in the SAR booster.
     - stage_stress rows; ff_cold still misses.
   * - R24
     - cmfb_loop forced the sense node, leaving the sense pole out of the
       loop and overstating the margin by 6 to 8 degrees.
     - hides a missed row
     - Loop broken at the CMFB pair's gate.
     - cmfb_loop: 66.2 degrees or more.
   * - R25
     - Slow, cold, 1.71 V, passives low: the CMFB mirror's diode put the
       pair in triode.
     - breaks the loop at a crossing
     - Mirror at 1 um length, ratio 0.85; 30 kOhm degeneration.
     - make crossings, row cmfb_dc_gain_crossing: 18.6 dB, extracted core.
