# biax-tier

biax-tier is a receiver hard macro in SKY130 (1.8 V devices) for the upper tier of a wirelessly stacked image-sensor module. A continuous 1 GHz BPSK carrier crosses one pair of coupled on-chip coils (k = 0.36). Its constant envelope is rectified into a reservoir and regulated into a 1.30 V rail for a 0.5 mA load, and its phase carries 250 Mb/s, recovered by a StrongARM sense amplifier clocked at the peak of the last carrier cycle of each bit. One coil both powers the tier and carries its data.

```
  bench (lower tier)                     biax_rx
  BPSK H-bridge ── Ct ── TX coil
                            )  k = 0.36
                          RX coil ── RXP, RXN ─┬─ tuning cap
                                               ├─ rectifier ── VRECT ─┬─ reservoir, clamp, bias
                                               │                      └─ LDO ── VRAIL ─┬─ load, C_out
                                               │                                       └─ POR ── RAIL_OK
                                               └─ coupling ── StrongARM, SR latch ── DOUT
                                                      ▲              ▲
                                                  injector          CLK
                                                      ▲
                               logic on VRAIL: PRBS-7 generator, checker, 8-bit counter, scan
```

## Results

Every figure is from the schematic (transistors with junction areas and estimated wire loads), run by `signoff run signoff/biax_tier.toml` in CI unless the row says otherwise. The lock's corners are tt (driver 1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C) and ff_cold (1.98 V, -40 C).

RESULTS_TABLE

Rows that are not met stand in `signoff/pending` with their reason and best figure, and CI prints that list.

## Setting up

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice with its d_cosim Icarus interface, Icarus Verilog, Yosys with `read_slang`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a run that ends `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

    make sim CORNER=tt TEMP=27 VTX=1.8     # whole receiver over the coil, 127-bit PRBS-7 stream
    make test                              # synthesises the logic, then runs the pytest suite

`make corners` runs every bench at the four corners, `make mc` the mismatch benches with 30 seeds, `make testmode` the production loopback at every corner, and `make phase` sweeps the CLK phase of `stream` and prints the bit errors at each step. `.ci/run` installs what it uses, builds the logic from source, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block and the top level `biax_rx` |
| rtl/ | the test-mode logic in SystemVerilog |
| flow/ | the Yosys script that maps the logic onto sky130_fd_sc_hd |
| benches/ | ngspice decks, the transmit link, the load sink and the logic views the decks use |
| biax/ | Python: PRBS-7, the transmit stimulus, the gate netlist converter and the measurements of `stream` and `testmode` |
| tests/ | pytest suite, with the logic's loopback testbench in tests/logic/ |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | the design review table and the design failure notes |
