# vref_load testbench stopped at the LAT fall

With the low-noise FB1 DAC in the reference, the vref_load testbench stopped at tt with a timestep too small at 9.028 us, one of the LAT falls, reported at node vref. It had run at every corner with the 2 um FB1 units.

## Cause

This is the same failure as in the modulator testbench (see the note on the modulator timestep at the strobe edges). The comparator and the flip-flops flip on the clock edges, a step of 100 to 200 ps into their regeneration can make a Newton iteration diverge, and the OSDI device models then cannot recover. The vref_load testbench runs the same second integrator, comparator and logic as the modulator testbench, but it had no forced time points. The larger FB1 gate and mirror loads only moved its steps so that one of them fell badly at that edge.

## Fix

The vref_load testbench now carries the modulator testbench's source of forced time points, written by the same script, and a test checks that both benches hold exactly its output. The run at tt then finished and read a drop of 0.012 mV, against the row's 0.1 mV.
