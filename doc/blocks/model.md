# Real-number model and logic bench

The model stands for the analog loop around the real logic (rtl/tq_digital.sv). Each block is a
SystemVerilog module in model/ that works on real numbers and is stepped every 0.1 ns by a common tick,
while the reference and divided edges fall at their exact times. tq_model_top wires the blocks to
tq_digital, and benches/logic/tb_logic.sv closes the loop and checks it. The blocks take every number
from the corner's model parameter file, which tq/logicbench.py reads with tq/modelparams.py and hands
to the bench as one line a key (key, count, values).

| module | stands for | state |
|---|---|---|
| tq_osc | tq_vco with its band table and drift | frequency, phase in cycles |
| tq_mmd | tq_div2 and the four 2/3 cells | next divided edge in oscillator cycles |
| tq_pfd_cp | tq_pfd and tq_cp | PFD state, running charge into the pump node |
| tq_lf | tq_lf with the hold switches | v1 (C1), v2 (pump node), v3 (vtune) |
| tq_window | the vtune window monitor beside tq_lf | mean vtune of the last reference cycle |
| tq_dn_sample | the kit flop that samples DN on ref | dn_sample |

## Blocks

**Oscillator.** The frequency is the band table interpolated linearly in vtune, so the local slope
between two table points is the measured one:

f = F_band(v3) · (1 + osc_tc_per_k · (T − temp_c)) · (1 + s)

T is the bench's temperature and s an offset that only the bench sets. After a band change the old
band's frequency decays into the new one with a 4 ns time constant (base bias and the switched plates).
The phase stays at zero until osc_start_s after en, and is then integrated by the trapezoidal rule.

**Dividers.** The chain of 2/3 cells divides I by 16 + p[3:0], which equals p over the range the MASH
keeps. A divided edge is placed where the oscillator phase crosses its target, and the target then
moves on by 2 (16 + p[3:0]) oscillator cycles. The crossing is found one tick ahead from the present
frequency, and the edge follows it by the delay that div_modulus_delay_s gives for the modulus on p at
that moment. p is read just before the edge, so the value that tq_mash sets on one edge governs the
period that begins at the next edge, and it also sets the delay of that next edge, as the first 2/3 cell
samples p0 there. Edges come from the integrated phase, never from toggling at the oscillator's rate,
which keeps a 1 ms case near 15 CPU seconds.

**PFD and pump.** The PFD is the usual tri-state machine. A second edge on an input whose pulse is
already on counts as a slip. While a pulse is on, the pump delivers Iup(v2) or −Idn(v2) into the pump
node, and Ioff(v2) flows out whenever cp_en is high. The three currents are interpolated over
cp_vout_v. When a pulse ends, its charge is corrected so that the cycle carries the measured net charge

Q(lead, v2) + Ioff(v2) / fref

with Q interpolated from cp_charge_c_k over cp_lead_s and cp_charge_vout_v. Beyond the measured leads
Q goes on with the slope Iup(v2) or Idn(v2). DN is high from a DIV edge that starts a down pulse until
pfd_reset_s after the REF edge that ends it, and for pfd_reset_s after a DIV edge that ends an up pulse.

**Filter and hold.** The state equations are stepped by forward Euler:

- C1 dv1/dt = (v2 − v1)/R1 + g (hold_v − v1)
- C2 dv2/dt = i_cp − (v2 − v1)/R1 − (v2 − v3)/R3
- C3 dv3/dt = (v2 − v3)/R3 + g (hold_v − v3)

g is C1/hold_tau_s while hold is high and zero otherwise, so C1 relaxes to hold_v with the hold's time
constant. A pump charge that would take v2 past vtune_clamp_v stops at the clamp, because the pump has
no compliance there. The nodes start at 0 V, as at power-up.

**Window monitor and DN flop.** The mean of v3 over each reference cycle is compared with window_v.
vt_high is set above the window's top and cleared 20 mV below it, and vt_low is mirrored at the bottom.
Both change on the rising ref edge. dn_sample is DN as it stands just before that edge.

## Parameter tables

`make model-params` writes model/params/tt.txt, slow.txt and fast.txt from bench model's block runs at
each corner (`python3 -m tq.modelbench --blocks-only`). The header of each table carries a sha256 digest
of what the table is made from:

- the cells, cells/*.spice and cells/top/*.spice
- the block decks, benches/model_*.sp, and every file of the tree that they include
- tq/modelbench.py, which runs the decks and fits the table, tq/measure.py, which reads the waves, and
  tq/modelparams.py, which writes the table
- tq/spice.py, whose corner headers set the model sections, temperature and supplies of every run
- the kit's files under $PDK_ROOT/ihp-sg13g2 that those headers load (the corner libraries of
  libs.tech/ngspice/models and every file they include, in any section), and the standard cell netlist
  that each deck takes

tq.modelparams.digest computes it, both for the writer and for the readers. It hashes each file's
path, relative to the project or to the kit, and its bytes, so a clone at any path gives the same digest
whatever its git state or file times, as long as the kit is the same. The kit's compiled models (the OSDI
files) are not hashed. The logic bench and the noise and spur plots (tq/plot_noise.py, tq/plot_spurs.py)
compare the table's digest with the tree's before they use it, and fail with the file and both digests
when one differs or is missing. An edit to a cell therefore fails row logic_bench until
`make model-params` has written the tables again.

The divider's delay is measured at each modulus that the MASH gives at nint 23, one run of
benches/model_div.sp at a held modulus each. The table keeps it in three keys.

| key | values | meaning |
|---|---|---|
| div_delay_s | one | oscillator crossing to div at modulus 23 |
| div_modulus | 20 to 27 (20 to 23 for a mismatch sample) | the measured moduli |
| div_modulus_delay_s | one for each of div_modulus | oscillator crossing to div at that modulus |

The first cell moves the edge with p0 and p1, and the bits above them move it by well under 0.1 ps, so
every table must cover the four states of p1 and p0. A modulus outside the list takes the delay of the
nearest listed modulus with the same p1 and p0. tq.modelparams.modulus_delay applies this rule for the
budget, and tq_model_pkg::div_delay_at for the model. The loader fails on a table whose delays miss a
state of p1 and p0.

The hold wait of tq_seq (HOLD_CYCLES, 441 reference cycles or 4.24 us today) is set from the hold time
constant at slow. Bench model reads the wait from the RTL as Verilator elaborates tq_digital, and prints
it over the hold time constant that its own block run measured (hold_wait_ratio). Row hold_wait_ratio
fails below 5.3 at any corner, the number of time constants that the wait is meant to cover.

| figure | tt | slow | fast |
|---|---|---|---|
| hold_tau_s in the table, us | 0.605 | 0.791 | 0.463 |
| hold wait over hold_tau_s | 7.01 | 5.36 | 9.16 |

The tt ratio is bench model's own figure (`signoff sim ... model --corner tt`, schematic, model_locked =
1 in the same run). The slow and fast ratios are the RTL's 4.24 us over the hold_tau_s of the tables
that `make model-params` wrote with digest 2bce8647, and bench model was not run at those corners for
them. Slow has the least margin, as the wait was sized there.

## Logic bench

The bench runs every case at each corner's table, in the order below, from a reset with the filter at
0 V. Every probe of the band search starts at a random phase between ref and div (a seeded generator
moves the next divided edge by a random part of a period at enable and at each band change while the
pump is off).
Each search prints its band, the residual against the channel at hold_v (in band steps and in MHz at
the LO) and its time from enable, or from the loss of lock or channel write that started it.

| case | what is done | what must hold |
|---|---|---|
| channels 2400.0, 2441.75, 2483.5 MHz | power-up | lock within 100 us, LO within 100 kHz over 4096 cycles |
| 0.2, 0.3, 0.45 of a step above a mid band and below a band ending in 11, three runs each | power-up | as above, residual at most 0.6 band steps |
| rail_top, rail_bottom | after lock the oscillator moves so that the loop needs vtune halfway from a window edge to the clamp | lock lost within 50 us, lol set, relock on the channel |
| railed_3mhz_short | band overridden to one whose clamped vtune leaves the LO 3 MHz short | locked never high, slips seen |
| slip_after_lock | a jump of 1.5 divided periods | lock lost within 2 us, lol set, relock |
| two_losses_1ms | two such slips 1 ms apart | relock after each, no cal_fail |
| drift_to_85c, drift_to_minus40c | lock at 27 C, then a ramp of 58 K or −67 K over 1 ms | range left by the band covers the drift, no loss of lock, lock on the channel at the end |
| hops_up_10mhz, hops_down_10mhz | CHAN written 10 MHz on while locked (4 hops up from 2420 MHz, 3 down from 2470 MHz) | locked and cp_en low 32 cycles after the write, relock on the new channel |
| chan_out_of_range | CHAN at 2399 MHz, 2490 MHz, nint 30 and nint 14 while locked | chan_error set, CHAN reads back unchanged, lock and LO kept, chan_error cleared by writing 1 |
| unreachable_high, unreachable_low | oscillator 15% above or below its table | cal_fail within 400 us, locked never high |

Throughout every case the bench also checks that locked is never high over a reference cycle of the
model's own in which the PFD slipped, the pump was off or the cycle's mean vtune lay outside the window,
unless that cycle is among the last 40 (the logic's own latency), and that locked is high once the model
has run 4608 such cycles clean. It checks that p lies within 16 to 31 at every divided edge from the
third after enable, that locked and cal_fail are never high together, and that hold is high and en and
cp_en low in reset. Each failed check adds one to the bench's failures.

The range line of the drift cases gives, for the band chosen at 27 C, how far the oscillator can move
inside the window on each side of the channel, and the drift of the free-running oscillator from 27 C
to 85 C and to −40 C at osc_tc_per_k. All are in MHz at the LO. A negative drift needs range above the
channel and a positive one range below it.

`python3 -m tq.logicbench` builds the bench once with Verilator (`--binary --timing`), runs it at
model/params/tt.txt, slow.txt and fast.txt, and prints the search and range lines, per-corner figures
and `failures = N`, their sum. It fails on a table whose digest is not the tree's, a build error, a run
that does not end cleanly, or a corner log without its failures or summary line. `tq.logicbench.lock_time(params, folder)` runs one power-up
at 2440.3 MHz and gives the time from enable to locked for bench model.

## Results

Every figure below is from the model, run by `python3 -m tq.logicbench` on the tables that
`make model-params` committed in 06b9a9a (block runs at each corner), with the RTL of 76a6f38 and the
bench and model of cab831d.
The lock time comes from the same binary run with `+only=lock_time`, as `lock_time()` runs it.

| figure (bench logic, model) | tt | slow | fast |
|---|---|---|---|
| failures | 0 | 0 | 0 |
| searches judged | 41 | 41 | 41 |
| worst residual of a search, band steps | 0.501 | 0.450 | 0.486 |
| search time from its start (hold wait included), mean and longest, us | 27.7, 37.9 | 22.3, 35.4 | 26.9, 37.6 |
| enable to locked at 2440.3 MHz, us | 38.0 | 23.9 | 23.4 |
| band chosen at 27 C for 2441.75 MHz | 17 or 18 | 26 | 6 |
| range above and below 2441.75 MHz in the window, MHz at the LO | 20.9 and 28.3 (band 17), 31.2 and 18.6 (band 18) | 22.7 and 25.7 | 25.5 and 25.2 |
| drift from 27 C to 85 C and to −40 C, MHz at the LO | −0.41, +0.48 | −0.54, +0.63 | +0.29, −0.34 |
| railed 3 MHz short: slips with the pump on, highest cycle mean of vtune | 14, 1.146 V | 12, 1.081 V | 14, 1.212 V |
| CPU of the corner's run, s | 84 | 80 | 107 |

The whole run took 324.1 CPU seconds, 53.2 of them for the Verilator build. The random probe phase
moves the mid-band channel's choice at tt between bands 17 and 18, which lie about half a band step
either side of it, so both are within the limit.

With tests/faults/search_sign.patch applied to a copy of that tree, the same run reports
failures = 127 (49 at tt, 48 at slow, 30 at fast) in 130.7 CPU seconds. Every search then walks to the
low end of the bank and ends on band 1 or in cal_fail. signoff's faults check, run on a private
configuration with this bench and a [[fault]] entry for the patch, read the same 127.

In a private copy whose tq_lockdet ignored vt_high and vt_low, case railed_3mhz_short alone reported 4
failures at tt (locked rose between slips on a loop railed at 1.146 V), so the case sees a railed loop
read as locked. That copy was run at tt on the tables of a model bench run before 06b9a9a.

Run again through `signoff sim ... logic` on the tables with digest 2bce8647, the bench gave
failures = 0 at every corner, a worst residual of 0.495, 0.450 and 0.483 band steps and a longest
search of 41.1, 31.9 and 38.0 us at tt, slow and fast, in 212 CPU seconds.

## Notes on the simulator

- Verilator rounds $realtime to whole time units when it stands inside a longer expression, which put
  every edge on a 1 ns grid. Every block takes time through one function that copies $realtime into a
  variable first.
- A two-state simulator leaves the div-domain flops at 0 until the first divided edge, because their
  asynchronous reset never sees an edge while div is still. The bench judges p from the third divided
  edge after enable, and the model's divider reads p[3:0] as the real chain does.
