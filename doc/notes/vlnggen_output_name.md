# vlnggen output name with SystemVerilog sources

The first build of the d_cosim library stopped at the rename step, because no `verilated.so` existed in `build/cosim/`. vlnggen takes the name of its output from the first argument that ends in `.v`. With only `.sv` sources it finds none and writes a library named `.so` and a work folder named `_obj_dir`. The Makefile now renames `build/cosim/.so` to `build/cosim/cal_search.so`. The failure was shown by `make cosim` on the first cut of the Makefile.
