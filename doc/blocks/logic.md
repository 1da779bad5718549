# Logic

tq_digital is synthesisable SystemVerilog in rtl/. Everything but the modulator and the divided-edge
counter runs on refclk (the IP's ref). The modulator and the counter run on div, the MMD output. The two
clocks are asynchronous, and they meet in three places only:

- the divided-edge count, in Gray code through two flops into refclk (tq_divcount),
- the channel word, by a toggle handshake from refclk into div (tq_handshake),
- reset, which asserts at once and releases on the second edge of each clock (tq_rstsync).

vt_high and vt_low from the window monitor pass through two flops (tq_sync). dn_sample already comes from a
kit flop on ref beside tq_pfd, so it gets one more flop in tq_lockdet. That flop takes it on the falling
edge of refclk, because the kit flop's ref runs ahead of the clock tree, and a rising-edge flop behind the
tree's insertion delay would race the kit flop's output.

| module | clock | contents |
|---|---|---|
| tq_digital | both | top, with the contract's ports |
| tq_regs | ref | register file and the channel range check |
| tq_seq | ref | sequencer, retries and failure count |
| tq_bandcal | ref | band search and the band register |
| tq_lockdet | ref | lock and loss of lock |
| tq_divcount | div, ref | divided-edge counter and the count difference |
| tq_handshake | ref, div | channel word into the MASH |
| tq_mash | div | MASH-1-1-1 and the modulus p |
| tq_sync, tq_rstsync | any | synchronisers |

## Ports

| port | dir | clock | use |
|---|---|---|---|
| refclk | in | | 104 MHz reference |
| div | in | | MMD output |
| rst_n | in | async | reset, active low |
| psel, pwrite, paddr[3:0], pwdata[31:0] | in | ref | register writes on the rising edge |
| prdata[31:0] | out | ref | register selected by paddr while psel, else 0 |
| dn_sample | in | ref | DN sampled by the kit flop beside tq_pfd |
| vt_high, vt_low | in | async | vtune above or below the window |
| en, hold, cp_en | out | ref | bias and oscillator, vtune hold, pump and Ioff |
| band[4:0], trim[4:0] | out | ref | band bank code and I/Q skew trim |
| p[4:0] | out | div | modulus to the MMD |
| locked, lol, cal_fail | out | ref | status, lol sticky |

## Registers

Writes take effect on the rising refclk edge with psel and pwrite. Addresses not listed read 0.

| addr | name | bits | reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] band override | 0 |
| 1 | CHAN | [24:20] nint, [19:0] frac | 23, 483958 (2440 MHz) |
| 2 | SKEW | [4:0] trim | 16 |
| 3 | BAND | write [4:0] override band, read [4:0] band in use | 16 |
| 4 | STATUS | [0] locked, [1] lol, [2] cal_fail, [3] chan_error, [7:4] state, [11:8] failed attempts | 0 |

lol and chan_error are sticky and clear when 1 is written to their bit. A loss of lock in the same cycle as
the clear wins. A CHAN write is taken only when nint·2^20 + frac lies from 24197908 to 25039793, the words
nearest 2400.0 and 2483.5 MHz (the rounding of tq.mash.frac_word), and nint lies from 19 to 27, so that
nint − 3 to nint + 4 stays inside the MMD's 16 to 31. Any other CHAN write is ignored and sets chan_error.

## Sequencer

| code | state | en | hold | cp_en | leaves when |
|---|---|---|---|---|---|
| 0 | OFF | 0 | 1 | 0 | enable is set |
| 1 | BIAS | 1 | 1 | 0 | 16 cycles have passed |
| 2 | VCO_ON | 1 | 1 | 0 | the hold wait has passed and the channel word is in the MASH |
| 3 | BAND_SEARCH | 1 | 1 | 0 | the search ends (or at once with band override) |
| 4 | RELEASE | 1 | 0 | 1 | after one cycle, which clears the lock detector |
| 5 | WAIT_LOCK | 1 | 0 | 1 | lock, or 4096 cycles without it |
| 6 | LOCKED | 1 | 0 | 1 | loss of lock |
| 7 | FAIL | 1 | 1 | 0 | enable is cleared or a valid CHAN is written |

en, hold, cp_en, locked and cal_fail are registered and follow the state one cycle later, so a change
between two state codes never glitches them, and band is registered after the override multiplexer for
the same reason. Reset holds the sequencer in OFF. Clearing enable returns to OFF from any state and
clears the failure count.

The hold wait counts from the entry to BIAS, or from the entry to VCO_ON on a retry or a new channel. It
lasts 5.3 hold time constants at slow, rounded up to ref cycles. The time constant is the parameter
HOLD_TAU_NS of tq_seq. It is 800 ns, the hold's 0.791 us at slow in model/params/slow.txt (block runs of
the schematic) rounded up, which gives 441 cycles (4.24 us). A test holds the wait to at least 5.3 times
that file's hold_tau_s. The wait also covers the oscillator's start of about 300 ns.

A valid CHAN write while enabled clears locked two cycles later and sends the sequencer to VCO_ON. The search starts
only when the hold wait has passed again and the handshake has returned, so the MASH already runs the new
word when the first probe starts.

### Retries and failure

The failure count in STATUS counts failed attempts, and it clears after 65536 cycles of clean lock.

- A WAIT_LOCK that reaches 4096 cycles is a failed attempt. If the attempt before it also ran out of time,
  the sequencer goes to FAIL.
- A loss of lock is a failed attempt when the lock had lasted less than 65536 cycles. After a longer lock
  the count restarts at 0.
- The sequencer goes to FAIL when the count reaches 4, whatever the kind of failure.
- A search that ends at band 0 or 31 still off target goes to FAIL.
- Otherwise it retries. With vt_high set it steps the band up one code and goes to RELEASE with the pump
  left running, and with vt_low it steps down. Any other retry goes to VCO_ON and searches again, and so
  does a retry after a band step that ran out of time, because the oscillator may have moved by more than
  one band. A band already at 31 (or 0) and the override mode always search again.

The clean lock that clears the count is 65536 cycles (630 us). It is long against the 30 to 40 us between
losses of a loop that keeps relocking at a rail, so such a loop runs into FAIL. It is shorter than the
1 ms between two unrelated losses, so they never add up. The limit of 4 failed attempts allows a drift ramp to
need two or three band steps in one clean-lock time.

## Band search

tq_bandcal runs a successive approximation over band[4:0] from 16 downwards, with hold high, the pump off
and the MASH running at the channel's N. The count difference is the divided-edge count less the ref
count, both modulo 256. A probe starts 5 cycles after its band code changes (the output register, 12 ns of
bias settling and the two cycles of the Gray crossing) and takes the count difference at its start as its baseline.

- A probe ends when the difference from the baseline reaches ±2. At −2 the divided clock is slow, so the
  band keeps its bit. At +2 the band is fast and the bit is cleared.
- A probe with no decision after 1024 cycles is within 0.2% of the target, and that band is taken at once.
- The probes of bits 1 and 0 are timed. They run on to ±3, and their timing is the cycles from the first
  step of the difference in the decided direction to the step to ±3. This is 2/e cycles for a fractional
  error e, whatever the phase at the start. A timed probe may run past 1024 cycles, up to 2047.
- After bit 0 the last kept band is always the code r and the last rejected band is r + 1. Where one of
  the two was probed before bit 1 (codes ending in 00 or 11), it is probed again with timing. The band
  whose timing is longer is kept. A re-probe other than of band 0 stops as soon as it outlasts the other.
- A code of 31 that was kept, or a band 0 that was judged fast on its re-probe, is off target when its
  timing is under 500 cycles (0.4%, about 0.8 band step). The search then ends in FAIL.

The first step in each direction is timed separately because the MASH moves each divided edge by up to
0.92 ns, so a probe that starts on a count edge can see the difference flick to −1 before it runs to +3.
Timing from that flick read 3/e instead of 2/e and made the search keep the farther band at 0.45 of a step.

The band register also takes the sequencer's single steps up and down after a search.

## Lock detector

tq_lockdet judges lock in WAIT_LOCK and LOCKED. In lock DIV trails REF by the offset's lead, so the sampled
count difference is constant and any change of it between two cycles is a slip.

- Lock: 512 cycles in a row with no slip, no high DN sample and vtune inside the window (vt_high and vt_low
  both low after synchronising).
- Loss, in LOCKED only: a slip, four high DN samples in any 32 cycles (a sliding window), or vt_high or
  vt_low set. A loss sets lol in STATUS.

## Modulator and co-simulation

tq_mash keeps only div, rst_n, nint, frac and p, and doc/blocks/mash.md describes its arithmetic. The word
it runs comes from tq_handshake, which holds its copy still from the request toggle until the acknowledge
returns. Before reset releases in the div domain (two div edges) the MASH gives p = 23.

rtl/tq_mash_cosim.sv starts benches in lock. It writes the preset accumulators and carry history into
tq_mash by hierarchical assignment on the rising edge of its rst_n. The modulator's own reset acts only on
the falling edge, so the first div edge after reset steps from the preset state. Its plusargs and its
output are as before. The old and new wrappers were run side by side in Icarus (tests/tb_mash_cosim.sv)
for five fractions, four starting edges and three reset patterns, 6000 edges each, and gave the same
sequence in all 60 runs. tests/test_mash.py keeps the comparison against tq/mash.py.

## Verification

| run | result |
|---|---|
| reset bench (tq.resetbench, Icarus, 4000 ref cycles, two resets) | unknown_outputs = 0 of 53 output bits, reset_state_errors = 0 |
| tests/test_rtl.py, tb_digital with fixed bands of 25 MHz and a loop that locks within 0.6 step | every case passes: searches at 0.2, 0.3 and 0.45 step either side of bands 1, 19 and 30, edge bands within and out of reach, channel hop, rail step, a three-band shift, slip, two losses 1 ms apart, DN samples, no lock, registers |
| same, bands 3, 12, 19, 28 at −0.5 to +0.5 step, 2 seeds (88 searches) | nearest band every time, search 1135 to 3611 cycles (mean 2176), enable to locked 20.1 to 44.0 us (mean 30.1 us) |
| verilator --lint-only -Wall | clean |
| yosys read_slang and synth (generic cells) | no latch, 428 flops, 1995 cells, no warning besides ABC's note on combinational networks |

tb_digital is a check of the logic alone. Its oscillator has evenly spaced bands and no drift, and its loop
locks at once within 0.6 of a step of the band and rails with vt_high or vt_low beyond. The closed loop around the fitted model is the logic bench's. The stock OpenROAD
flow has not been run on this RTL.

A search takes longer than the plan's 14 us on average and 19 us at most, because the final pair is timed
to the third change and one band may be probed again. With the 4.24 us hold wait and 512 cycles of lock,
the stretch of 15 us from enable to lock is out of reach with this search.

| parameter | module | value |
|---|---|---|
| HOLD_TAU_NS | tq_seq | 800 |
| BIAS_CYCLES | tq_seq | 16 |
| LOCK_TIMEOUT | tq_seq | 4096 |
| CLEAN_LOCK | tq_seq | 65536 |
| FAILURE_LIMIT | tq_seq | 4 |
| SETTLE_CYCLES | tq_bandcal | 5 |
| PROBE_LIMIT | tq_bandcal | 1024 |
| TIMING_LIMIT | tq_bandcal | 2047 |
| EDGE_TIME_MIN | tq_bandcal | 500 |
| CLEAN_CYCLES | tq_lockdet | 512 |
| DN_WINDOW, DN_LIMIT | tq_lockdet | 32, 4 |
