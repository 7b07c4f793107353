# Reset held from time zero in the Verilator model

In the first smoke run (`signoff sim signoff/caeltone.toml cosim_smoke --corner tt`), d, az and sense_en stayed at 0 until 10.6 ns, although rst_n was low from time zero. The reset values appeared only after the first rising clock edge. Verilator starts every register at 0 and records the initial level of rst_n as its previous value, so a reset that is already low never produces a falling edge and the asynchronous reset branch does not run until a clock edge. The library is now built with `--x-initial-edge`, which treats the initial levels as edges. The reset values then reach the buffered outputs at 0.46 ns, and the rest of the run is unchanged.
