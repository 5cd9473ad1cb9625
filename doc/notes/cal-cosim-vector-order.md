# Calibration logic: d_cosim vector order

The first co-simulation of the calibration logic (`illtrim_cal`, plain ngspice deck at tt) never left reset and held every output at its reset value. The bridge node lists had been written with bit 0 first, but d_cosim with Icarus maps the nodes of an a-device list onto the wrapper's vectors from the left, that is MSB first for a `[2:0]` port. The clock had landed on `cmp` and `rst_int` on `done`.

The wrapper keeps descending vectors (`inputs[2:0]`, `outputs[18:0]`) and the `acal` instance in `benches/cosim/illtrim_cal.sp` lists its nodes MSB first (`cmp rst_n clk`, then `done c5 .. c0 cr5 .. cr0 strobe share az steer reverse rst_int`). With that order the same deck released reset, finished the search and raised `done` 108.9 clock periods after `rst_n` rose, with the code following the bench's `cmp` pattern (63, 31 and 0 for `cmp` high, high from the second bit, and held at the bridge threshold).

## Runs

The figures come from a development deck of the logic alone through d_cosim, run in plain ngspice at tt and not committed. The system testbench of the whole sign-off run counts 109 clock edges to done at every corner.
