# baoret_cosim: the logic in ngspice's d_cosim

Build (Verilator 5.046, ngspice-45), in a run folder outside the source tree, with `M` the work tree:

```
cd <run folder> && ngspice vlnggen -- --top-module baoret_cosim \
    $M/benches/cosim/baoret_cosim.sv $M/rtl/pi_filter.sv \
    $M/rtl/lock_detect.sv $M/rtl/dsm.sv $M/rtl/fine_dec.sv \
  && mv .so baoret_cosim.so
```

- The wrapper wires the loop's core (pi_filter, lock_detect, dsm with fine_dec) itself, as
  `rtl/loop_core.sv` does; `rtl/baoret_logic.sv` (the whole IP's logic) is not needed, and the loop
  bench's list, which still names it, builds as well (it is read and left unused).
- `--` passes the options after it to Verilator, not to ngspice.
- vlnggen names the library after the first argument that ends in `.v`; with `.sv` sources the name is
  empty, so it writes `.so` (and `_obj_dir/`): hence the `mv`. The folder must not hold an `inputs.h`.

Instance (the wrapper's header gives the bit map; each vector is listed from its top bit down):

```
acos [d17 d16 ... d1 d0] [q38 q37 ... q1 q0] logic
.model logic d_cosim simulation="./baoret_cosim.so" delay=300p
```

- Set `delay` (it defaults to 1 ns) no smaller than the deck's largest time step: with 10-30 ps and
  100 ps steps, d_cosim cut steps short and dropped input edges (lock never rose).
- All outputs change on ck200 rising edges only (the wrapper copies the ref_clk-domain outputs on
  ck200), because d_cosim loses output changes when two input edges are handled in one call.
- The outputs leave on two vectors (dout, dout_hi): the shim misreads output bits above 31.
- ngspice exits 0 when the library fails to load: check the log for `failed to load`.

Load test run (a run folder, not kept here): ref_clk 100 MHz and ck200 200 MHz from `d_osc`, the other
inputs from `adc_bridge`s, outputs to `dac_bridge`s, every delay set (1 ps; d_cosim 100 ps, 300 ps
and 1 ns), ck200 at nine phases to ref_clk (0 to 359 degrees), maximum step 100 ps and 10 ps, bb
alternating, presets coarse 33 and fine 128: at every setting coarse read 33 at 100 ns, gear 1 at
700 ns and 2 at 1.2 us, lock rose at 1.520-1.526 us (gear times 40 + 40, two windows of 32), the bank
units (16 x ft + fb) and fine_int both stayed within 127-128, and fd averaged 0.500 from 1.6 to 1.9 us.
