# baoret_cosim: the logic in ngspice's d_cosim

The wrapper `baoret_cosim.sv` puts the product's logic (`rtl/baoret_logic.sv` with every module under
it) behind vector ports, with a register writer of the bench's own that starts it from presets through
the register port (its header gives the writes and the bit maps). Build (Verilator 5.046, ngspice-45),
in a run folder outside the source tree, with `M` the work tree:

```
cp $M/benches/cosim/baoret_cosim.sv baoret_cosim.v
ngspice vlnggen -- -sv -Wno-fatal --top-module baoret_cosim -GIB=4 -GWIN=32 -GLTHR=12 -GLOLTHR=48 \
    baoret_cosim.v $M/rtl/*.sv
```

- `--` passes the options after it to Verilator, not to ngspice; `-G` sets the writer's values.
- vlnggen names the library after the first argument that ends in `.v` (hence the copy; with only
  `.sv` sources the name is empty and it writes `.so`). The folder must not hold an `inputs.h`.
- The wrapper reads two of the logic's own wires by hierarchical name (`u_logic.fine_int`,
  `u_logic.hold`) for the bench; Verilator takes them as they are.

Instance (each vector is listed from its top bit down):

```
acos [d21 d20 ... d1 d0] [q48 q47 ... q1 q0] logic
.model logic d_cosim simulation="./baoret_cosim.so" delay=50p
```

- Set `delay` (it defaults to 1 ns) no smaller than the deck's largest time step: with 10-30 ps and
  100 ps steps, d_cosim cut steps short and dropped input edges (lock never rose).
- The outputs that change while the loop runs change on ck200 rising edges only (the wrapper copies the
  ref_clk-domain outputs on ck200), because d_cosim loses output changes when two input edges are handled
  in one call and both change outputs. The sequencer's lines (div_rst, bias_en, dco_en, fast, ib) leave at
  once: they change while ck200 stands still (div8 held), where a copy on ck200 would never come.
- The outputs leave on two vectors (dout, dout_hi): the shim misreads output bits above 31. Verilator's
  model header orders the ports by width, then by declaration: a 16-bit dout_hi came before the 32-bit
  dout by its width alone; the 17-bit dout_hi (bits 48..32 since the filter's bypass, fast, is bit 48) is
  a 32-bit word there like dout, so the wrapper declares dout_hi first. The header's order is the order
  the shim takes them in (check the build's `outputs.h`).
- A reset line that started high and fell 0.1 ns later was not seen as a falling edge (in a behavioural
  run the flops that rst_n alone resets kept Verilator's zero values until a clock edge, and the
  wrapper's loop flag rose from them at the first one). The loop bench holds rst_n low from the start,
  over two edges of the logic's clock, so every flop takes its reset on a clock edge.
- ngspice exits 0 when the library fails to load: check the log for `failed to load`.
- With `.options klu`, an `.ic` on a node that only sources touch (a supply, a d_cosim input) stops the
  run ("KLU mode cannot create a new element"): the loop bench puts 1 aF from each such node to ground.

Runs on the behavioural blocks (`tests/run_behavioural_loop.py`, 23 Dec 2026, a run folder under
/work/runs, not kept): the writes, BIAS and DCO_START on the bench's fast clock and the reference, ALIGN's
div8 hold and release (div_rst from the logic), the sequencer's states GEAR0..LOCKED through STATUS0,
the preset fine word reaching the bank 12.5 ns after the load edge (the crossing's restart), and the lock
flag 3.52 us after the load edge.

Load test of the first wrapper (the loop's core alone; a run folder, not kept): ref_clk 100 MHz and
ck200 200 MHz from `d_osc`, the other inputs from `adc_bridge`s, outputs to `dac_bridge`s, every delay
set (1 ps; d_cosim 100 ps, 300 ps and 1 ns), ck200 at nine phases to ref_clk (0 to 359 degrees), maximum
step 100 ps and 10 ps, bb alternating, presets coarse 33 and fine 128: at every setting coarse read 33 at
100 ns, gear 1 at 700 ns and 2 at 1.2 us, lock rose at 1.520-1.526 us (gear times 40 + 40, two windows of
32), the bank units (16 x ft + fb) and fine_int both stayed within 127-128, and fd averaged 0.500 from
1.6 to 1.9 us.
