Crossed corners
===============

The locked corners tie each process to one end of the other variables: slow devices come with the 1.62 V driver and high resistors and capacitors, fast devices with the 1.98 V driver, -40 C and low passives, and typical devices only at 27 C. A block can therefore lean on a pairing that the silicon does not promise, for example a delay set by a device current that tracks a resistor, or a clamp level that moves with temperature as much as with process. The crossings below break those pairings one at a time and keep the rest of each corner where the lock has it. They are run by hand and are kept out of continuous integration.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 12 42

   * - Crossing
     - Process
     - Temperature (C)
     - Driver (V)
     - Resistors and capacitors
     - What it exercises
   * - ss_cold_low
     - ss
     - -40
     - 1.62
     - low
     - slow devices against fast RC time constants and low divider resistance
   * - ff_hot_1v62
     - ff
     - 85
     - 1.62
     - typical
     - the weakest link feeding the fastest and leakiest blocks
   * - ff_cold_high
     - ff
     - -40
     - 1.98
     - high
     - the strongest link with slow RC time constants
   * - tt_cold, tt_hot
     - tt
     - -40, 85
     - 1.80
     - typical
     - both temperature ends at typical process
   * - sf, fs
     - sf, fs
     - 27
     - 1.80
     - typical
     - NMOS and PMOS skewed against each other, for the offset, the regulator and the input hold

Block benches that have no transmitter take the reservoir, rail and forced-rail levels of the locked corner with the same driver supply: vrect 1.55 V and vrail 1.22 V at 1.62 V, 1.85 and 1.30 V at 1.80 V, and 1.90 and 1.38 V at 1.98 V. The sequence bench scales its link stand-in with the driver supply, so ff_hot_1v62 gets the slow corners' link. The crossings are corners of ``benches/crossed.toml``, which has the same benches and cells as ``signoff/biax_tier.toml`` and rows of its own with the specification's limits. ``make crossed`` runs every bench below at its crossings, one bench at one corner at a time.

Results
-------

Every figure is from the schematic, from one run of the command in its row. The rows with 30 seeds use the fixed-seed mismatch of ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 36 8 22

   * - Block
     - Bench
     - Crossing
     - Figure
     - Verdict
     - Command
   * - Bias
     - ``startup``
     - ss_cold_low
     - bias_startup: 68.02 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner ss_cold_low``
   * - Bias
     - ``startup``
     - ff_hot_1v62
     - bias_startup: 36.5 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner ff_hot_1v62``
   * - Bias
     - ``startup``
     - ff_cold_high
     - bias_startup: 10.2 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner ff_cold_high``
   * - Bias
     - ``startup``
     - tt_cold
     - bias_startup: 30.54 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner tt_cold``
   * - Bias
     - ``startup``
     - tt_hot
     - bias_startup: 25.74 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner tt_hot``
   * - Regulator
     - ``stability``
     - ss_cold_low
     - ldo_phase_margin: 62.25 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ss_cold_low``
   * - Regulator
     - ``stability``
     - ff_hot_1v62
     - ldo_phase_margin: 79.19 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ff_hot_1v62``
   * - Regulator
     - ``stability``
     - ff_cold_high
     - ldo_phase_margin: 71.68 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ff_cold_high``
   * - Regulator
     - ``stability``
     - tt_cold
     - ldo_phase_margin: 65.17 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner tt_cold``
   * - Regulator
     - ``stability``
     - tt_hot
     - ldo_phase_margin: 70.97 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner tt_hot``
   * - Regulator and reset
     - ``regulation``
     - ss_cold_low
     - rail_mismatch: 1.291 to 1.311 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ss_cold_low``
   * - Regulator and reset
     - ``regulation``
     - ss_cold_low
     - por_margin: 0.03506 to 0.05777 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ss_cold_low``
   * - Regulator and reset
     - ``regulation``
     - ss_cold_low
     - rail_droop: 23.27 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner ss_cold_low``
   * - Regulator and reset
     - ``regulation``
     - ff_hot_1v62
     - rail_mismatch: 1.291 to 1.31 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_hot_1v62``
   * - Regulator and reset
     - ``regulation``
     - ff_hot_1v62
     - por_margin: 0.05682 to 0.07891 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_hot_1v62``
   * - Regulator and reset
     - ``regulation``
     - ff_hot_1v62
     - rail_droop: 38.71 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner ff_hot_1v62``
   * - Regulator and reset
     - ``regulation``
     - ff_cold_high
     - rail_mismatch: 1.292 to 1.31 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_cold_high``
   * - Regulator and reset
     - ``regulation``
     - ff_cold_high
     - por_margin: 0.04641 to 0.07229 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_cold_high``
   * - Regulator and reset
     - ``regulation``
     - ff_cold_high
     - rail_droop: 10.89 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner ff_cold_high``
   * - Regulator and reset
     - ``regulation``
     - tt_cold
     - rail_mismatch: 1.292 to 1.311 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_cold``
   * - Regulator and reset
     - ``regulation``
     - tt_cold
     - por_margin: 0.04171 to 0.0658 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_cold``
   * - Regulator and reset
     - ``regulation``
     - tt_cold
     - rail_droop: 10.11 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner tt_cold``
   * - Regulator and reset
     - ``regulation``
     - tt_hot
     - rail_mismatch: 1.292 to 1.311 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_hot``
   * - Regulator and reset
     - ``regulation``
     - tt_hot
     - por_margin: 0.0558 to 0.07893 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_hot``
   * - Regulator and reset
     - ``regulation``
     - tt_hot
     - rail_droop: 10.98 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner tt_hot``
   * - Regulator and reset
     - ``regulation``
     - sf
     - rail_mismatch: 1.291 to 1.311 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner sf``
   * - Regulator and reset
     - ``regulation``
     - sf
     - por_margin: 0.06934 to 0.1005 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner sf``
   * - Regulator and reset
     - ``regulation``
     - sf
     - rail_droop: 11.09 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner sf``
   * - Regulator and reset
     - ``regulation``
     - fs
     - rail_mismatch: 1.293 to 1.311 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner fs``
   * - Regulator and reset
     - ``regulation``
     - fs
     - por_margin: 0.05235 to 0.07321 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner fs``
   * - Regulator and reset
     - ``regulation``
     - fs
     - rail_droop: 10.18 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner fs``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_release: 190.5 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_rail_min: 1.294 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_rail_max: 1.324 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_strong_rail_min: 1.294 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_strong_rail_max: 1.325 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_release: 188.4 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_rail_min: 1.274 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_rail_max: 1.351 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_strong_rail_min: 1.272 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_strong_rail_max: 1.354 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_release: 155.8 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_rail_min: 1.275 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_rail_max: 1.343 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_strong_rail_min: 1.275 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_strong_rail_max: 1.343 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_release: 170.5 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_rail_min: 1.285 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_rail_max: 1.334 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_strong_rail_min: 1.285 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_strong_rail_max: 1.334 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_release: 184.7 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_rail_min: 1.272 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_rail_max: 1.347 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_strong_rail_min: 1.273 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_strong_rail_max: 1.342 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Sense amplifier
     - ``offset``
     - ss_cold_low
     - offset without mismatch 0.3728 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner ss_cold_low --samples 0``
   * - Sense amplifier
     - ``offset``
     - ff_hot_1v62
     - offset without mismatch 0.2085 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner ff_hot_1v62 --samples 0``
   * - Sense amplifier
     - ``offset``
     - ff_cold_high
     - offset without mismatch 0.1843 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner ff_cold_high --samples 0``
   * - Sense amplifier
     - ``offset``
     - tt_cold
     - offset without mismatch 0.2323 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner tt_cold --samples 0``
   * - Sense amplifier
     - ``offset``
     - tt_hot
     - offset without mismatch 0.2149 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner tt_hot --samples 0``
   * - Sense amplifier
     - ``offset``
     - sf
     - offset without mismatch 0.2382 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner sf --samples 0``
   * - Sense amplifier
     - ``offset``
     - fs
     - offset without mismatch 0.2195 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner fs --samples 0``
   * - Sense amplifier
     - ``offset``
     - ss_cold_low
     - offset_sigma: 4.774 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner ss_cold_low --samples 30``
   * - Sense amplifier
     - ``offset``
     - ff_hot_1v62
     - offset_sigma: 5.483 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner ff_hot_1v62 --samples 30``
   * - Sense amplifier
     - ``offset``
     - ff_cold_high
     - offset_sigma: 4.193 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner ff_cold_high --samples 30``
   * - Sense amplifier
     - ``offset``
     - tt_cold
     - offset_sigma: 4.347 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner tt_cold --samples 30``
   * - Sense amplifier
     - ``offset``
     - tt_hot
     - offset_sigma: 4.758 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner tt_hot --samples 30``
   * - Sense amplifier
     - ``offset``
     - sf
     - offset_sigma: 4.557 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner sf --samples 30``
   * - Sense amplifier
     - ``offset``
     - fs
     - offset_sigma: 4.243 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner fs --samples 30``
   * - Sense amplifier
     - ``holdopen``
     - ss_cold_low
     - hold_first_bit: 1 at all 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner ss_cold_low``
   * - Sense amplifier
     - ``holdopen``
     - ss_cold_low
     - hold_residual: -2.903 to 3.777 mV over 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner ss_cold_low``
   * - Sense amplifier
     - ``holdopen``
     - ff_hot_1v62
     - hold_first_bit: 1 at all 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner ff_hot_1v62``
   * - Sense amplifier
     - ``holdopen``
     - ff_hot_1v62
     - hold_residual: -3.448 to 3.097 mV over 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner ff_hot_1v62``
   * - Sense amplifier
     - ``holdopen``
     - ff_cold_high
     - hold_first_bit: 1 at all 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner ff_cold_high``
   * - Sense amplifier
     - ``holdopen``
     - ff_cold_high
     - hold_residual: -2.644 to 3.02 mV over 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner ff_cold_high``
   * - Sense amplifier
     - ``holdopen``
     - tt_cold
     - hold_first_bit: 1 at all 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner tt_cold``
   * - Sense amplifier
     - ``holdopen``
     - tt_cold
     - hold_residual: -2.903 to 3.542 mV over 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner tt_cold``
   * - Sense amplifier
     - ``holdopen``
     - tt_hot
     - hold_first_bit: 1 at all 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner tt_hot``
   * - Sense amplifier
     - ``holdopen``
     - tt_hot
     - hold_residual: -3.323 to 2.971 mV over 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner tt_hot``
   * - Sense amplifier
     - ``holdopen``
     - sf
     - hold_first_bit: 1 at all 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner sf``
   * - Sense amplifier
     - ``holdopen``
     - sf
     - hold_residual: -2.48 to 2.919 mV over 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner sf``
   * - Sense amplifier
     - ``holdopen``
     - fs
     - hold_first_bit: 1 at all 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner fs``
   * - Sense amplifier
     - ``holdopen``
     - fs
     - hold_residual: -3.622 to 3.235 mV over 4 phases
     - met
     - ``signoff sim benches/crossed.toml holdopen --corner fs``
   * - Test mode
     - ``testmode``
     - ss_cold_low
     - loopback_errors: 0
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ss_cold_low``
   * - Test mode
     - ``testmode``
     - ss_cold_low
     - loopback_bits: 149
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ss_cold_low``
   * - Test mode
     - ``testmode``
     - ss_cold_low
     - testmode_release: 25.05 ns
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ss_cold_low``
   * - Test mode
     - ``testmode``
     - ff_hot_1v62
     - loopback_errors: 0
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ff_hot_1v62``
   * - Test mode
     - ``testmode``
     - ff_hot_1v62
     - loopback_bits: 150
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ff_hot_1v62``
   * - Test mode
     - ``testmode``
     - ff_hot_1v62
     - testmode_release: 18.69 ns
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ff_hot_1v62``
   * - Test mode
     - ``testmode``
     - ff_cold_high
     - loopback_errors: 0
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ff_cold_high``
   * - Test mode
     - ``testmode``
     - ff_cold_high
     - loopback_bits: 150
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ff_cold_high``
   * - Test mode
     - ``testmode``
     - ff_cold_high
     - testmode_release: 19.07 ns
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ff_cold_high``
   * - Test mode
     - ``testmode``
     - tt_cold
     - loopback_errors: 0
     - met
     - ``signoff sim benches/crossed.toml testmode --corner tt_cold``
   * - Test mode
     - ``testmode``
     - tt_cold
     - loopback_bits: 149
     - met
     - ``signoff sim benches/crossed.toml testmode --corner tt_cold``
   * - Test mode
     - ``testmode``
     - tt_cold
     - testmode_release: 21.45 ns
     - met
     - ``signoff sim benches/crossed.toml testmode --corner tt_cold``
   * - Test mode
     - ``testmode``
     - tt_hot
     - loopback_errors: 0
     - met
     - ``signoff sim benches/crossed.toml testmode --corner tt_hot``
   * - Test mode
     - ``testmode``
     - tt_hot
     - loopback_bits: 150
     - met
     - ``signoff sim benches/crossed.toml testmode --corner tt_hot``
   * - Test mode
     - ``testmode``
     - tt_hot
     - testmode_release: 20.65 ns
     - met
     - ``signoff sim benches/crossed.toml testmode --corner tt_hot``
   * - Clamp
     - ``startup``
     - ss_cold_low
     - clamp_ramp: 1.705 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner ss_cold_low``
   * - Clamp
     - ``startup``
     - ff_hot_1v62
     - clamp_ramp: 1.605 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner ff_hot_1v62``
   * - Clamp
     - ``startup``
     - ff_cold_high
     - clamp_ramp: 1.669 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner ff_cold_high``
   * - Clamp
     - ``startup``
     - tt_cold
     - clamp_ramp: 1.678 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner tt_cold``
   * - Clamp
     - ``startup``
     - tt_hot
     - clamp_ramp: 1.611 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner tt_hot``
   * - Clamp
     - ``stability``
     - ss_cold_low
     - clamp_phase_margin: 50.14 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ss_cold_low``
   * - Clamp
     - ``stability``
     - ff_hot_1v62
     - clamp_phase_margin: 57.81 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ff_hot_1v62``
   * - Clamp
     - ``stability``
     - ff_cold_high
     - clamp_phase_margin: 53.43 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ff_cold_high``
   * - Clamp
     - ``stability``
     - tt_cold
     - clamp_phase_margin: 50.38 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner tt_cold``
   * - Clamp
     - ``stability``
     - tt_hot
     - clamp_phase_margin: 56.75 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner tt_hot``
   * - Clamp
     - ``regulation``
     - ss_cold_low
     - clamp_mismatch: 1.655 to 1.671 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ss_cold_low``
   * - Clamp
     - ``regulation``
     - ff_hot_1v62
     - clamp_mismatch: 1.569 to 1.622 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_hot_1v62``
   * - Clamp
     - ``regulation``
     - ff_cold_high
     - clamp_mismatch: 1.625 to 1.642 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_cold_high``
   * - Clamp
     - ``regulation``
     - tt_cold
     - clamp_mismatch: 1.629 to 1.645 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_cold``
   * - Clamp
     - ``regulation``
     - tt_hot
     - clamp_mismatch: 1.567 to 1.623 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_hot``
   * - Clamp
     - ``regulation``
     - sf
     - clamp_mismatch: 1.647 to 1.664 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner sf``
   * - Clamp
     - ``regulation``
     - fs
     - clamp_mismatch: 1.569 to 1.624 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner fs``
   * - Rectifier
     - ``rectifier``
     - ss_cold_low
     - rect_stress_block: 1.865 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ss_cold_low``
   * - Rectifier
     - ``rectifier``
     - ss_cold_low
     - rect_idle: 2.669 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ss_cold_low``
   * - Rectifier
     - ``rectifier``
     - ss_cold_low
     - rect_idle_swing: 3.313e-10 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ss_cold_low``
   * - Rectifier
     - ``rectifier``
     - ff_hot_1v62
     - rect_stress_block: 1.985 V
     - missed
     - ``signoff sim benches/crossed.toml rectifier --corner ff_hot_1v62``
   * - Rectifier
     - ``rectifier``
     - ff_hot_1v62
     - rect_idle: 3.071 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_hot_1v62``
   * - Rectifier
     - ``rectifier``
     - ff_hot_1v62
     - rect_idle_swing: 1.499e-10 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_hot_1v62``
   * - Rectifier
     - ``rectifier``
     - ff_cold_high
     - rect_stress_block: 1.943 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_cold_high``
   * - Rectifier
     - ``rectifier``
     - ff_cold_high
     - rect_idle: 1.742 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_cold_high``
   * - Rectifier
     - ``rectifier``
     - ff_cold_high
     - rect_idle_swing: 4.837e-09 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_cold_high``
   * - Rectifier
     - ``rectifier``
     - tt_cold
     - rect_stress_block: 1.865 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_cold``
   * - Rectifier
     - ``rectifier``
     - tt_cold
     - rect_idle: 2.102 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_cold``
   * - Rectifier
     - ``rectifier``
     - tt_cold
     - rect_idle_swing: 4.439e-10 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_cold``
   * - Rectifier
     - ``rectifier``
     - tt_hot
     - rect_stress_block: 1.975 V
     - missed
     - ``signoff sim benches/crossed.toml rectifier --corner tt_hot``
   * - Rectifier
     - ``rectifier``
     - tt_hot
     - rect_idle: 3.745 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_hot``
   * - Rectifier
     - ``rectifier``
     - tt_hot
     - rect_idle_swing: 6.315e-10 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_hot``

The whole receiver was also run once at ff_hot_1v62, the crossing whose link is slowest to start, because its rectifier takes 125 ns to bring the reservoir to 1.5 V against the 0.68 mA sink, twice as long as at ss_cold_low (``signoff sim benches/crossed.toml stream --corner ff_hot_1v62``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ff_hot_1v62
     - Limit
     - Verdict
   * - Carrier-on to reset release (ns)
     - 162.8
     - at most 300
     - met
   * - Rail minimum after release (V)
     - 1.271
     - at least 1.22
     - met
   * - Rail maximum after release (V)
     - 1.356
     - at most 1.38
     - met
   * - Bit errors in bits compared
     - 0 in 169
     - 0 in at least 127
     - met
   * - First bit after release correct
     - 1
     - 1
     - met
   * - Rectifier peak from carrier-on (V)
     - 1.675
     - at most 1.95
     - met
   * - Rectifier switch stress (V)
     - 2.009
     - at most 1.95
     - missed
   * - Reservoir minimum and average after release (V)
     - 1.479 and 1.593
     - 
     - printed

Findings
--------

Every row of the bias, the regulator, the reset, the power sequence, the sense amplifier and test mode is met at every crossing it was run at. The rectifier's switch stress is missed at the two hot crossings with the 1.62 V and 1.80 V drivers (1.985 V at ff_hot_1v62 and 1.975 V at tt_hot in its own bench, 2.009 V in the stream at ff_hot_1v62), while the streams at the four locked corners read 1.83 to 1.95 V. The worst pair is RXP against the rectifier's gate node ngate_p. The thinnest margin of the power chain is the reset margin at ss_cold_low, 0.035 V at its worst seed.

One crossing changed the reset. With a rising threshold of 1.15 V and a release delay set by a device current, ff_hot_1v62 released with the rail at 1.204 V, because the weak link leaves the rail approaching its level slowly while the fast devices shorten the delay to 12 ns. The rising threshold is now 1.23 V, so the rail is inside its window when the comparator trips, and the figures above are from that reset.

Circuits as run
---------------

The bias, regulator and reset were run as committed with this document. The sense amplifier, the rectifier and the clamp were being reworked while these runs were made, and each was run as it then stood in the working tree. The sense-amplifier rows in the table came from the core's schematic before its latest revision. The drawn core, which ``benches/crossed.toml`` now names as it does in ``signoff/biax_tier.toml``, was run again in ``holdopen`` alone (``signoff sim benches/crossed.toml holdopen --corner X`` for each crossing X): the first bit was right at all four carrier phases at every crossing, and the residual when the hold opened lay between -2.68 and 3.73 mV at ss_cold_low, -2.36 and 3.16 mV at ff_hot_1v62, -2.14 and 2.62 mV at ff_cold_high, -1.07 and 4.12 mV at tt_cold, -2.10 and 3.08 mV at tt_hot, -0.88 and 3.22 mV at sf and -2.53 and 3.29 mV at fs. The offset rows were not run again on the drawn core at the crossings. The clamp in the ``startup``, ``stability`` and ``regulation`` rows already had its level near 1.60 V (the clamp-alone reservoir reads 1.57 to 1.67 V there), and the ``rectifier`` rows and the stream were run last, on the rectifier and clamp as they stood at the end. ``quiescent`` and ``power`` were not run at the crossings, and ``stream`` only at ff_hot_1v62.
