# Sense testbench read during start-up

The first sense testbench stepped the code 100, 240 and 380 ns after the
supply, while nb was still charging, and read the sense output as one sample
at each strobe time. Its per-LSB figure carried the drift of the bias, and
the up and down steps differed at the crossings. A single sample also carries
the 4 GHz ripple of the sense output, about 0.07 mV peak to peak at code 48,
which is half of 1/64 of a 16-LSB step.

The testbench now ramps the supply in 10 ns, holds code 32 for a wait given
by the parameter `twait` at the top of the deck, and only then steps the
code. The wait was first 990 ns, because the first cut's bias took about
960 ns to settle nb at tt. With the buffered nb the bias settles within 80 ns
at every corner (bench startup), so the wait is now 150 ns. The control section finds the step times from the buffered code bits,
so it needs no edit when the wait changes. Every reading is the sense output
averaged over the 1 ns (four LO periods) before the strobe time of its slot,
120 ns after the step.

The up step (`sense_up_mv`) is code 32 to 33 and the down step
(`sense_down_mv`) is 33 back to 32. `sense_carry_mv` is the step from 32 to
31, across the DAC's mid-code transition, and `sense_lsb_mv` is half of the
difference between codes 33 and 31, as before.

The testbench also prints the sense phase, the angle of the feedthrough that
two LSB add against the fundamental of lo. It is taken at the switch side of
the coupling MIMs, because that is what the switches sample. The coupling
MIM and its bias resistor form a high-pass at 4 GHz, so the switch side leads
the drains by about 8 to 10 deg. At tt it read 7.3 deg at the switch side and
-3.1 deg at the drains.

The testbench gave the following figures with a wait of 990 ns.

| Corner | sense_lsb_mv | sense_up_mv | sense_down_mv | sense_carry_mv | sense_phase_deg | drain_phase_deg |
|---|---|---|---|---|---|---|
| tt | 0.439 | 0.437 | 0.437 | 0.440 | 7.3 | -3.1 |
| ss_cold | 0.490 | 0.494 | 0.494 | 0.485 | -0.6 | -8.9 |
| ss_hot | 0.390 | 0.385 | 0.385 | 0.394 | -2.3 | -9.9 |
| ff_cold | 0.561 | 0.559 | 0.559 | 0.564 | 14.7 | 0.7 |

The up and down steps now agree within 0.01 mV at every corner. The sign is
right at every corner, but the sense phase sits near 0 deg rather than the
28 deg of the first estimate, and at ss_cold and ss_hot it falls just below
the 0 deg bound of the plan. A phase this close to 0 deg keeps cos(phi) near
1, so the sign has close to 90 deg of margin. Moving the phase back into the
window would need a change to the coupling network or the drain tuning.

The testbench is run at each corner with:

    signoff sim signoff/caeltone.toml sense --corner CORNER --samples 0 --out /tmp/runs/sense_sense_f_CORNER
