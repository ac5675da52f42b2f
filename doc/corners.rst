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
   * - sf_cold, sf_hot, fs_cold, fs_hot
     - sf, fs
     - -40, 85
     - 1.80
     - typical
     - the skewed devices at both temperature ends, for the clamp's level and the rectifier's switch stress

Block benches that have no transmitter take the reservoir, rail and forced-rail levels of the locked corner with the same driver supply: vrect 1.55 V and vrail 1.22 V at 1.62 V, 1.85 and 1.30 V at 1.80 V, and 1.90 and 1.38 V at 1.98 V. The sequence bench scales its link stand-in with the driver supply, so ff_hot_1v62 gets the slow corners' link. The crossings are corners of ``benches/crossed.toml``, which has the same benches and cells as ``signoff/biax_tier.toml`` and rows of its own with the specification's limits. ``make crossed`` runs every bench below at its crossings, one bench at one corner at a time.

Results
-------

Every figure is from one run of the command in its row. The sense-amplifier, test-mode and stream rows hold the drawn core's extracted netlist and the schematics of the other blocks, and every other row is from schematics. The rows with 30 seeds use the fixed-seed mismatch of ``signoff sim``.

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
     - bias_startup: 56.91 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner ss_cold_low``
   * - Bias
     - ``startup``
     - ff_hot_1v62
     - bias_startup: 28.49 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner ff_hot_1v62``
   * - Bias
     - ``startup``
     - ff_cold_high
     - bias_startup: 10.06 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner ff_cold_high``
   * - Bias
     - ``startup``
     - tt_cold
     - bias_startup: 24.88 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner tt_cold``
   * - Bias
     - ``startup``
     - tt_hot
     - bias_startup: 19.21 ns
     - met
     - ``signoff sim benches/crossed.toml startup --corner tt_hot``
   * - Regulator
     - ``stability``
     - ss_cold_low
     - ldo_phase_margin: 58.98 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ss_cold_low``
   * - Regulator
     - ``stability``
     - ff_hot_1v62
     - ldo_phase_margin: 74.07 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ff_hot_1v62``
   * - Regulator
     - ``stability``
     - ff_cold_high
     - ldo_phase_margin: 70.59 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ff_cold_high``
   * - Regulator
     - ``stability``
     - tt_cold
     - ldo_phase_margin: 62.82 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner tt_cold``
   * - Regulator
     - ``stability``
     - tt_hot
     - ldo_phase_margin: 64.83 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner tt_hot``
   * - Regulator and reset
     - ``regulation``
     - ss_cold_low
     - rail_mismatch: 1.289 to 1.311 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ss_cold_low``
   * - Regulator and reset
     - ``regulation``
     - ss_cold_low
     - por_margin: 0.03719 to 0.06141 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ss_cold_low``
   * - Regulator and reset
     - ``regulation``
     - ss_cold_low
     - rail_droop: 30.32 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner ss_cold_low``
   * - Regulator and reset
     - ``regulation``
     - ff_hot_1v62
     - rail_mismatch: 1.288 to 1.309 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_hot_1v62``
   * - Regulator and reset
     - ``regulation``
     - ff_hot_1v62
     - por_margin: 0.05511 to 0.07719 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_hot_1v62``
   * - Regulator and reset
     - ``regulation``
     - ff_hot_1v62
     - rail_droop: 48.06 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner ff_hot_1v62``
   * - Regulator and reset
     - ``regulation``
     - ff_cold_high
     - rail_mismatch: 1.29 to 1.311 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_cold_high``
   * - Regulator and reset
     - ``regulation``
     - ff_cold_high
     - por_margin: 0.04501 to 0.06669 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_cold_high``
   * - Regulator and reset
     - ``regulation``
     - ff_cold_high
     - rail_droop: 15.8 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner ff_cold_high``
   * - Regulator and reset
     - ``regulation``
     - tt_cold
     - rail_mismatch: 1.29 to 1.311 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_cold``
   * - Regulator and reset
     - ``regulation``
     - tt_cold
     - por_margin: 0.04183 to 0.06445 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_cold``
   * - Regulator and reset
     - ``regulation``
     - tt_cold
     - rail_droop: 14.67 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner tt_cold``
   * - Regulator and reset
     - ``regulation``
     - tt_hot
     - rail_mismatch: 1.289 to 1.31 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_hot``
   * - Regulator and reset
     - ``regulation``
     - tt_hot
     - por_margin: 0.0543 to 0.07737 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_hot``
   * - Regulator and reset
     - ``regulation``
     - tt_hot
     - rail_droop: 16.02 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner tt_hot``
   * - Regulator and reset
     - ``regulation``
     - sf
     - rail_mismatch: 1.289 to 1.311 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner sf``
   * - Regulator and reset
     - ``regulation``
     - sf
     - por_margin: 0.06848 to 0.1005 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner sf``
   * - Regulator and reset
     - ``regulation``
     - sf
     - rail_droop: 16.18 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner sf``
   * - Regulator and reset
     - ``regulation``
     - fs
     - rail_mismatch: 1.29 to 1.31 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner fs``
   * - Regulator and reset
     - ``regulation``
     - fs
     - por_margin: 0.05079 to 0.07162 V over 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner fs``
   * - Regulator and reset
     - ``regulation``
     - fs
     - rail_droop: 14.58 mV
     - printed
     - ``signoff sim benches/crossed.toml regulation --corner fs``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_release: 176.4 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_rail_min: 1.3 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_rail_max: 1.331 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_strong_rail_min: 1.3 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ss_cold_low
     - sequence_strong_rail_max: 1.331 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ss_cold_low``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_release: 174.8 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_rail_min: 1.279 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_rail_max: 1.355 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_strong_rail_min: 1.275 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_hot_1v62
     - sequence_strong_rail_max: 1.357 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_release: 141.3 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_rail_min: 1.277 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_rail_max: 1.351 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_strong_rail_min: 1.277 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - ff_cold_high
     - sequence_strong_rail_max: 1.351 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner ff_cold_high``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_release: 154.8 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_rail_min: 1.289 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_rail_max: 1.341 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_strong_rail_min: 1.289 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_cold
     - sequence_strong_rail_max: 1.342 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_cold``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_release: 171.2 ns
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_rail_min: 1.28 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_rail_max: 1.352 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_strong_rail_min: 1.28 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Power sequence
     - ``sequence``
     - tt_hot
     - sequence_strong_rail_max: 1.345 V
     - met
     - ``signoff sim benches/crossed.toml sequence --corner tt_hot``
   * - Sense amplifier
     - ``offset``
     - ss_cold_low
     - offset without mismatch 0.8226 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner ss_cold_low --samples 0``
   * - Sense amplifier
     - ``offset``
     - ff_hot_1v62
     - offset without mismatch -0.4937 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner ff_hot_1v62 --samples 0``
   * - Sense amplifier
     - ``offset``
     - ff_cold_high
     - offset without mismatch 0.2435 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner ff_cold_high --samples 0``
   * - Sense amplifier
     - ``offset``
     - tt_cold
     - offset without mismatch 0.312 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner tt_cold --samples 0``
   * - Sense amplifier
     - ``offset``
     - tt_hot
     - offset without mismatch -0.09067 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner tt_hot --samples 0``
   * - Sense amplifier
     - ``offset``
     - sf
     - offset without mismatch 0.3299 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner sf --samples 0``
   * - Sense amplifier
     - ``offset``
     - fs
     - offset without mismatch -0.07829 mV
     - printed
     - ``signoff sim benches/crossed.toml offset --corner fs --samples 0``
   * - Sense amplifier
     - ``offset``
     - ss_cold_low
     - offset_sigma: 3.667 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner ss_cold_low --samples 30``
   * - Sense amplifier
     - ``offset``
     - ff_hot_1v62
     - offset_sigma: 4.205 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner ff_hot_1v62 --samples 30``
   * - Sense amplifier
     - ``offset``
     - ff_cold_high
     - offset_sigma: 3.549 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner ff_cold_high --samples 30``
   * - Sense amplifier
     - ``offset``
     - tt_cold
     - offset_sigma: 3.614 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner tt_cold --samples 30``
   * - Sense amplifier
     - ``offset``
     - tt_hot
     - offset_sigma: 3.979 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner tt_hot --samples 30``
   * - Sense amplifier
     - ``offset``
     - sf
     - offset_sigma: 3.99 mV, sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml offset --corner sf --samples 30``
   * - Sense amplifier
     - ``offset``
     - fs
     - offset_sigma: 3.683 mV, sigma of 30 seeds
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
     - hold_residual: -1.422 to 3.724 mV over 4 phases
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
     - hold_residual: -2.369 to 3.137 mV over 4 phases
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
     - hold_residual: -1.993 to 2.755 mV over 4 phases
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
     - hold_residual: -1.681 to 3.544 mV over 4 phases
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
     - hold_residual: -2.083 to 3.094 mV over 4 phases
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
     - hold_residual: -1.204 to 2.905 mV over 4 phases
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
     - hold_residual: -2.537 to 3.283 mV over 4 phases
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
     - loopback_bits: 147
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ss_cold_low``
   * - Test mode
     - ``testmode``
     - ss_cold_low
     - testmode_release: 25.07 ns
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
     - loopback_bits: 148
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ff_hot_1v62``
   * - Test mode
     - ``testmode``
     - ff_hot_1v62
     - testmode_release: 18.7 ns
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
     - loopback_bits: 148
     - met
     - ``signoff sim benches/crossed.toml testmode --corner ff_cold_high``
   * - Test mode
     - ``testmode``
     - ff_cold_high
     - testmode_release: 19.04 ns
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
     - loopback_bits: 147
     - met
     - ``signoff sim benches/crossed.toml testmode --corner tt_cold``
   * - Test mode
     - ``testmode``
     - tt_cold
     - testmode_release: 21.46 ns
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
     - loopback_bits: 148
     - met
     - ``signoff sim benches/crossed.toml testmode --corner tt_hot``
   * - Test mode
     - ``testmode``
     - tt_hot
     - testmode_release: 20.59 ns
     - met
     - ``signoff sim benches/crossed.toml testmode --corner tt_hot``
   * - Clamp
     - ``regulation``
     - ss_cold_low
     - clamp_mismatch: 1.653 to 1.667 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ss_cold_low``
   * - Clamp
     - ``regulation``
     - ff_hot_1v62
     - clamp_mismatch: 1.569 to 1.62 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_hot_1v62``
   * - Clamp
     - ``regulation``
     - ff_cold_high
     - clamp_mismatch: 1.645 to 1.66 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner ff_cold_high``
   * - Clamp
     - ``regulation``
     - tt_cold
     - clamp_mismatch: 1.65 to 1.664 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_cold``
   * - Clamp
     - ``regulation``
     - tt_hot
     - clamp_mismatch: 1.567 to 1.622 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner tt_hot``
   * - Clamp
     - ``regulation``
     - sf
     - clamp_mismatch: 1.673 to 1.689 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner sf``
   * - Clamp
     - ``regulation``
     - fs
     - clamp_mismatch: 1.569 to 1.623 V, mean less and plus 3 sigma of 30 seeds
     - met
     - ``signoff sim benches/crossed.toml regulation --corner fs``
   * - Rectifier
     - ``rectifier``
     - ss_cold_low
     - rect_stress_block: 1.850 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ss_cold_low``
   * - Rectifier
     - ``rectifier``
     - ss_cold_low
     - rect_peak_block: 1.666 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ss_cold_low``
   * - Rectifier
     - ``rectifier``
     - ss_cold_low
     - rect_idle: 2.609 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ss_cold_low``
   * - Rectifier
     - ``rectifier``
     - ss_cold_low
     - rect_idle_swing: 3.21e-10 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ss_cold_low``
   * - Rectifier
     - ``rectifier``
     - ff_hot_1v62
     - rect_stress_block: 1.796 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_hot_1v62``
   * - Rectifier
     - ``rectifier``
     - ff_hot_1v62
     - rect_peak_block: 1.571 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_hot_1v62``
   * - Rectifier
     - ``rectifier``
     - ff_hot_1v62
     - rect_idle: 3.061 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_hot_1v62``
   * - Rectifier
     - ``rectifier``
     - ff_hot_1v62
     - rect_idle_swing: 3.12e-09 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_hot_1v62``
   * - Rectifier
     - ``rectifier``
     - ff_cold_high
     - rect_stress_block: 2.006 V
     - missed
     - ``signoff sim benches/crossed.toml rectifier --corner ff_cold_high``
   * - Rectifier
     - ``rectifier``
     - ff_cold_high
     - rect_peak_block: 1.701 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_cold_high``
   * - Rectifier
     - ``rectifier``
     - ff_cold_high
     - rect_idle: 1.718 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_cold_high``
   * - Rectifier
     - ``rectifier``
     - ff_cold_high
     - rect_idle_swing: 3.24e-08 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner ff_cold_high``
   * - Rectifier
     - ``rectifier``
     - tt_cold
     - rect_stress_block: 1.907 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_cold``
   * - Rectifier
     - ``rectifier``
     - tt_cold
     - rect_peak_block: 1.681 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_cold``
   * - Rectifier
     - ``rectifier``
     - tt_cold
     - rect_idle: 2.059 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_cold``
   * - Rectifier
     - ``rectifier``
     - tt_cold
     - rect_idle_swing: 2.56e-10 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_cold``
   * - Rectifier
     - ``rectifier``
     - tt_hot
     - rect_stress_block: 1.855 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_hot``
   * - Rectifier
     - ``rectifier``
     - tt_hot
     - rect_peak_block: 1.597 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_hot``
   * - Rectifier
     - ``rectifier``
     - tt_hot
     - rect_idle: 3.746 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_hot``
   * - Rectifier
     - ``rectifier``
     - tt_hot
     - rect_idle_swing: 1.69e-09 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner tt_hot``
   * - Rectifier
     - ``rectifier``
     - sf_cold
     - rect_stress_block: 1.997 V
     - missed
     - ``signoff sim benches/crossed.toml rectifier --corner sf_cold``
   * - Rectifier
     - ``rectifier``
     - sf_cold
     - rect_peak_block: 1.733 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner sf_cold``
   * - Rectifier
     - ``rectifier``
     - sf_cold
     - rect_idle: 1.947 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner sf_cold``
   * - Rectifier
     - ``rectifier``
     - sf_cold
     - rect_idle_swing: 1.86e-09 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner sf_cold``
   * - Rectifier
     - ``rectifier``
     - sf_hot
     - rect_stress_block: 1.916 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner sf_hot``
   * - Rectifier
     - ``rectifier``
     - sf_hot
     - rect_peak_block: 1.645 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner sf_hot``
   * - Rectifier
     - ``rectifier``
     - sf_hot
     - rect_idle: 3.440 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner sf_hot``
   * - Rectifier
     - ``rectifier``
     - sf_hot
     - rect_idle_swing: 5.87e-10 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner sf_hot``
   * - Rectifier
     - ``rectifier``
     - fs_cold
     - rect_stress_block: 1.846 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner fs_cold``
   * - Rectifier
     - ``rectifier``
     - fs_cold
     - rect_peak_block: 1.628 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner fs_cold``
   * - Rectifier
     - ``rectifier``
     - fs_cold
     - rect_idle: 2.210 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner fs_cold``
   * - Rectifier
     - ``rectifier``
     - fs_cold
     - rect_idle_swing: 1.49e-09 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner fs_cold``
   * - Rectifier
     - ``rectifier``
     - fs_hot
     - rect_stress_block: 1.864 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner fs_hot``
   * - Rectifier
     - ``rectifier``
     - fs_hot
     - rect_peak_block: 1.640 V
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner fs_hot``
   * - Rectifier
     - ``rectifier``
     - fs_hot
     - rect_idle: 4.125 uA
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner fs_hot``
   * - Rectifier
     - ``rectifier``
     - fs_hot
     - rect_idle_swing: 2.93e-09 mV
     - met
     - ``signoff sim benches/crossed.toml rectifier --corner fs_hot``
   * - Clamp
     - ``startup``
     - ss_cold_low
     - clamp_ramp: 1.738 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner ss_cold_low``
   * - Clamp
     - ``startup``
     - ff_hot_1v62
     - clamp_ramp: 1.667 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner ff_hot_1v62``
   * - Clamp
     - ``startup``
     - ff_cold_high
     - clamp_ramp: 1.717 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner ff_cold_high``
   * - Clamp
     - ``startup``
     - tt_cold
     - clamp_ramp: 1.730 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner tt_cold``
   * - Clamp
     - ``startup``
     - tt_hot
     - clamp_ramp: 1.681 V
     - met
     - ``signoff sim benches/crossed.toml startup --corner tt_hot``
   * - Clamp
     - ``stability``
     - ss_cold_low
     - clamp_phase_margin: 55.62 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ss_cold_low``
   * - Clamp
     - ``stability``
     - ff_hot_1v62
     - clamp_phase_margin: 59.79 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ff_hot_1v62``
   * - Clamp
     - ``stability``
     - ff_cold_high
     - clamp_phase_margin: 52.32 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner ff_cold_high``
   * - Clamp
     - ``stability``
     - tt_cold
     - clamp_phase_margin: 54.83 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner tt_cold``
   * - Clamp
     - ``stability``
     - tt_hot
     - clamp_phase_margin: 60.72 deg
     - met
     - ``signoff sim benches/crossed.toml stability --corner tt_hot``

The whole receiver was run at ff_hot_1v62, the crossing whose link is slowest to start, at ff_cold_high, the strongest link, and at sf and fs at both temperature ends, each with ``signoff sim benches/crossed.toml stream --corner CROSSING``. The switch stress is read at each switch's own terminals, inside its contact and strap resistance.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 12

   * - Figure
     - ff_hot_1v62
     - ff_cold_high
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - Limit
   * - Carrier-on to reset release (ns)
     - 135.8
     - 121.2
     - 111.1
     - 132.9
     - 156.8
     - 160.3
     - at most 300
   * - Rail minimum after release (V)
     - 1.277
     - 1.250
     - 1.208
     - 1.257
     - 1.287
     - 1.280
     - at least 1.22
   * - Rail maximum after release (V)
     - 1.346
     - 1.354
     - 1.365
     - 1.355
     - 1.335
     - 1.358
     - at most 1.38
   * - Bit errors in bits compared
     - 0 in 175
     - 0 in 179
     - 0 in 181
     - 0 in 176
     - 0 in 170
     - 0 in 169
     - 0 in at least 127
   * - Rectifier peak from carrier-on (V)
     - 1.634
     - 1.694
     - 1.733
     - 1.646
     - 1.624
     - 1.647
     - at most 1.95
   * - Rectifier switch stress (V)
     - 1.845
     - 1.992
     - 1.990
     - 1.907
     - 1.836
     - 1.884
     - at most 1.95
   * - Reservoir minimum after release (V)
     - 1.465
     - 1.565
     - 1.633
     - 1.539
     - 1.524
     - 1.444
     - at least 1.45
   * - Reservoir average after release (V)
     - 1.560
     - 1.635
     - 1.702
     - 1.612
     - 1.580
     - 1.558
     - printed

Findings
--------

The rectifier now carries the resistance of two contact columns and of its planned straps, its stress case holds the reservoir with the shunt clamp at the clamp's own level, and the clamp's trim runs only while the shunt conducts and is held at zero while rail_up is low. Two cold crossings miss the rectifier's switch stress. At ff_cold_high the clamp sinks the link's whole 5.4 mA in the rectifier bench, the reservoir rides 1.58 to 1.68 V at the top of the clamp's proportional band for -40 C, and a PMOS path drops 0.285 V at the 25 mA peaks, so the off NMOS sees 2.006 V in the rectifier bench and 1.992 V in the stream. At sf_cold the slow NMOS devices of the clamp's detector path raise its level to about 1.70 V, and the stress reads 1.997 V in the rectifier bench and 1.990 V in the stream. Both need a cold level about 70 mV lower at full shunt current, which the level's present fall of about 0.7 mV/K cannot give without taking the reservoir at ss_hot and the quiescent hold at tt below their limits, so both are open.

The stream at fs_hot leaves the reservoir at 1.444 V after release, under the 1.45 V of the locked corners' row, because the fast NMOS devices put the clamp's untrimmed level for 85 C lowest there and the trim is held until release. The stream at sf_cold releases with the rail at 1.208 V, under the 1.22 V window, because the reset trips while the rail is still rising with the reservoir at 1.69 V, which is the reset's timing rather than the power path's.

In an earlier round the first pass of these runs missed the rectifier's switch stress at the two hot crossings with the 1.62 V and 1.80 V drivers (1.985 V at ff_hot_1v62 and 1.975 V at tt_hot in its own bench, 2.009 V in the stream at ff_hot_1v62), because nbias follows the switch threshold down when hot and the coupled NMOS gate swung to -0.23 V. NMOS followers from the reservoir with their gates on nbias now hold each switch gate's low end, and the same cases read 1.859 V, 1.892 V and 1.900 V. The thinnest margins at the crossings are the rectifier bench's stress at ff_cold_high, 1.932 V, the reset margin at ss_cold_low, 0.037 V at its worst seed, and the stream's reservoir minimum at ff_hot_1v62, 1.460 V against the 1.45 V of the locked corners' row.

One crossing changed the reset. With a rising threshold of 1.15 V and a release delay set by a device current, ff_hot_1v62 released with the rail at 1.204 V, because the weak link leaves the rail approaching its level slowly while the fast devices shorten the delay to 12 ns. The rising threshold is now 1.23 V, so the rail is inside its window when the comparator trips, and the figures above are from that reset.

Circuits as run
---------------

The rectifier, clamp and stream rows are from the circuits of the commit that carries this document: the rectifier with its contact and strap resistance, its gate floors on a tap above nbias and its PMOS bias tapped about 0.25 V below its reference, and the clamp with its regular-threshold follower, its 30 um detector and its trim gated by the shunt's conduction and held while rail_up is low. The stream rows hold the reset with its dropout detector and the drawn core's extracted netlist. The regulator, reset, sequence, sense-amplifier, test-mode and offset rows, and the clamp's regulation rows, are from the circuits before that change: the rectifier with its gate floors, the clamp with its wide follower, the regulator with its 3 um tail, the 12 um receive tuning, the transmitter with its faster buffers and the drawn sense-amplifier core with its faster precharge, which ``benches/crossed.toml`` names as ``signoff/biax_tier.toml`` does. ``quiescent`` and ``power`` were not run at the crossings. The ``testmode`` rows were run again after the logic was retimed (its injection launched on the rising edge and its check and counter pipelined), which takes two fewer checks into the count read out, and their other figures did not change.
