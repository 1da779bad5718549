# MASH and linear loop

## Modulator

tq_mash is a MASH-1-1-1 of three 21-bit accumulators clocked by the rising edge of div. The input is
the 20-bit channel fraction with one more LSB that is always 1, so the accumulators add x = 2·frac + 1
and the mean modulus is nint + x / 2^21. Each stage adds the residue of the stage before it in the same
cycle, and the carries are combined as c1 + (1 − z⁻¹)c2 + (1 − z⁻¹)²c3, which gives an output from −3 to +4.
The modulus p = nint + out is registered, so it changes on the rising edge of div and the MMD has the rest of
that period to take it. Reset clears the accumulators and sets p to 23.

| port | width | use |
|---|---|---|
| div | 1 | clock, rising edge |
| rst_n | 1 | asynchronous reset, active low |
| nint, frac | 5, 20 | channel word |
| p | 5 | modulus, registered |

The product's ports stop there, so no bench-only multiplexer sits ahead of the accumulators in the path
that div must close. Benches that start in lock preset the state from the co-simulation wrapper instead
(below). tq.mash.state_after(frac, k) returns the state after k edges from reset, and a run that starts
from it continues the reference sequence from edge k.

tq/mash.py is the bit-exact reference. tq.mash.step() follows the RTL one edge at a time and tq.mash.run()
is its closed form (running sums taken modulo 2^21), which the tests hold equal. The sequence period is
2^22 edges for every odd input, and over it the mean modulus equals nint + x / 2^21 exactly. From reset the
divided edges stay inside ±2 periods of I of an ideal divide-by-N clock, because that excess is minus the
second difference of the last stage's residue over 2^21.

## Co-simulation in ngspice

rtl/tq_mash_cosim.sv wraps tq_mash for d_cosim with Icarus (simulation="ivlng"). It has one input vector
{div, rst_n} and one output vector p[3:0], and p[4] is always 1 for moduli 16 to 31. The shim maps the first
node of each d_cosim vector to the MSB. `make -f mk/cosim.mk cosim` builds build/cosim/tq_mash_cosim.vvp,
which the deck names by path in sim_args. The channel and the preset are plusargs in sim_args:

| plusarg | default | meaning |
|---|---|---|
| +nint | 23 | integer part |
| +frac | 0 | 20-bit fraction word |
| +acc1, +acc2, +acc3 | 0 | accumulator preset |
| +carry | 0 | carry history {c3 two edges back, c3 one edge back, c2 one edge back} as a number |
| +p_start | nint | modulus shown until the first div edge |

The wrapper writes the preset into the modulator's registers by hierarchical assignment as reset releases, so the first rising edge of div after reset steps from it. Until that edge the output is
p_start, which stands for the modulus of the divided period already running at time 0.
tq.mash.plusargs(frac, start=k) gives the whole list for a run that continues the reference from edge k,
with p_start set to the modulus of edge k − 1. Rising edge j of div after time 0 (j = 0 first) then sets
p to sequence(frac, k + j + 1)[k + j]. Counted from edge 0, divided edge j lies
cumulative_phase(sequence(frac, k + j)[k:], N)[j] periods of I late against an ideal divide-by-N clock, and the
loop bench subtracts that from the phase error.

The wrapper gives itself a reset pulse from 1 ps to 50 ps and follows rst_n after that. A loop deck can tie
rst_n high and start with div at either level, as long as the first real rising edge of div comes after 50 ps.

Deck lines, with the delays set explicitly:

```
.model mash_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=10p fall_delay=10p)
.model mash_sim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/tq_mash_cosim.vvp"
+ "+nint=23" "+frac=524288" "+acc1=100000" "+acc2=439632" "+acc3=1892064" "+carry=0" "+p_start=24"]
.model mash_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
abridge_in [div rst_n] [div_d rst_n_d] mash_in
amash [div_d rst_n_d] [p3_d p2_d p1_d p0_d] mash_sim
abridge_out [p3_d p2_d p1_d p0_d] [p3_a p2_a p1_a p0_a] mash_out
Xbuf3 p3 p3_a vdd 0 sg13g2_buf_1
Xbuf2 p2 p2_a vdd 0 sg13g2_buf_1
Xbuf1 p1 p1_a vdd 0 sg13g2_buf_1
Xbuf0 p0 p0_a vdd 0 sg13g2_buf_1
```

benches/mash_cosim.sp drives this from a 104 MHz source and reads the buffered bits 5 ns after each div
edge. At tt (schematic buffers), p_start and the 20 moduli after a preset to edge 100000 of frac 0.5 equal
tq/mash.py. tests/test_mash.py runs the same deck for frac 0.5 and 0.25 from edge 100000, frac 0.25 from reset,
and frac 0.25 with rst_n tied high and div high at time 0. The deck takes 4562 timepoints and 5.6 s.

## Linear loop

tq/loop.py holds G(s) = Icp·Kvco·Z(s) / (2π·M·s) with M = 2N and Kvco the oscillator's gain in rad/s/V.
Z(s) is the transimpedance from the pump to vtune of C1 in series with R1 and C2 at the pump node, then R3
and C3. The step response is the phase error at the PFD, taken as the DIV edge time minus the REF edge time
less its static value, after every REF edge is delayed by the step. It starts at minus the step. A sampled
variant delivers each cycle's error as one charge at the reference edge (impulse invariance).

| quantity (model, first cut, N = 23.5) | value |
|---|---|
| unity gain | 1.011 MHz |
| phase margin | 64.4° |
| peaking | 0.71 dB |
| peaking for loop gain × 0.6 to 1.6 | 1.01 dB at most (× 0.6) |
| filter at 104 MHz | 227 Ω |
| open-loop poles besides 0, 0 | 3.2 MHz and 25.8 MHz, zero at 99.5 kHz |
| response to a 0.3 ns step | overshoot +29 ps at 0.5 µs, within 1% after 10 µs |
| sampled against continuous | 7 ps apart at most over 10 µs |
| with N in place of M | 1.83 MHz, 52.8°, 1.13 dB |
