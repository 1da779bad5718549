# TumbleQuad

TumbleQuad is a 2.4 GHz quadrature LO generator IP in IHP SG13G2 for the low-IF receiver of a wireless
sensor-node SoC. It is a fractional-N charge-pump PLL from a 104 MHz reference. An npn13G2 LC oscillator
runs at twice the LO (4.800 to 4.967 GHz), and a CML divide-by-two makes I and Q, whose skew is trimmed by
switched capacitors on the Q latch's clock gates. A constant 10 uA offset current sinks from the loop filter at all times,
so REF leads DIV by about 1.5 ns in lock (bench loop at tt, schematic) and the PFD and pump never cross the up/down mismatch kink at zero
phase error.

```
ref ─► tq_pfd ─► tq_cp (+Ioff sink) ─► tq_lf ─vtune─► tq_vco ◄─ tq_coil
         ▲                               ▲ hold          │ band[4:0]
         │ div                                           ▼
      tq_mmd ◄──── I ◄──── tq_div2 (÷2, trim[4:0]) ◄─────┘
      (2/3 cells:        I, Q ─► tq_c2c ×2 ─► lo_ip lo_in lo_qp lo_qn ─► mixer switches
      1 CML, 3 TSPC)     Q ──► tq_dv23cml as a matched dummy
         ▲ p[4:0]
      tq_mash (clock div), 20-bit MASH-1-1-1 with an extra LSB held at 1
```

## Results

Every figure, with its corner, its source (schematic or model) and the bench or deck that made it, is in
doc/datasheet.md, whose row table `python3 -m tq.datasheet` writes from the values of a whole signoff
run. Only tq_div2 is drawn so far (layout/tq_div2.py, judged alone in signoff/div2.toml), and the loop
benches still run its schematic. In short, on the schematic unless a row says otherwise:

| rows | state |
|---|---|
| lo_cover_low, lo_cover_high, band_overlap (bench osc) | met at tt, slow and fast, the range rows at their trim ends (codes 0 and 31) |
| ref_spur (bench pump), ref_spur_fast_hot_low (our own row, 6 dB inside) | met at tt, slow and fast, and at fast_hot_low |
| iq_phase, duty (bench iq) | met at tt, slow and fast |
| div2_quadrature (bench div2, signoff/div2.toml) | met at tt, slow and fast on the extracted tq_div2 alone, 0.08 to 0.12 deg at the best code |
| iq_phase_mismatch, duty_mismatch (bench iq) | met at 8 mismatch seeds at tt and at 30 seeds of our own outside CI (`make -j4 iq-seeds`); the stretch iq_phase_fine is missed (0.61 deg at signoff's 8, 0.99 deg at our 30); the trim's span falls short of the plan's +-4.5 deg (listed as iq_trim_range) |
| lock_count, lock_sign (bench cycles), power (bench cycles, tt) | met at tt, slow and fast |
| model_agreement_tt (bench loop, tt) | met at tt |
| lock_tt (bench loop, tt) | met at tt on band 19 at 0.551 V, where the tt table puts 2440 MHz, judged from the offset held before the step |
| peaking, jitter, frac_spur, frac_spur_mismatch (bench model) | met at tt, slow and fast, and at 8 mismatch seeds at tt (model, estimates) |
| model_lock, hold_wait_ratio (bench model) | met at tt, slow and fast (model; the hold wait over the measured hold time constant) |
| lock_settle, model_agreement (bench settle) | met at tt, slow and fast (schematic PFD, pump and filter with the fitted phase model) |
| logic_bench (bench logic), logic_reset (bench reset) | met (model around the RTL at the three corners' tables; RTL in Icarus) |
| mmd_edge_spread (bench mmd_edge), dn_sample_early, dn_sample_late, dn_sample_wrong (bench dn_sample) | our own rows, met at tt, slow and fast (the divided edge's delay moves 0.74 ps at most over moduli 20 to 27) |
| logic_setup, logic_hold, logic_routed | pending: the logic has not been through the OpenROAD flow |
| lock_time (stretch) | missed: 39.2 us from enable to lock at tt (model, CI run of 02544da) |

The band table of every band at the three corners is in doc/tuning.png, the typical lock transient in
doc/lock_tt.png, and the model's phase noise by source and fractional spurs across the band (estimates)
in doc/phase_noise.png and doc/frac_spurs.png. The corner crossings (slow and cold, fast and hot at low supply, and passives against
transistors) run outside CI with `make -k -j4 crossings`, every band's start-up at the fast corners with
`make -j2 startup`, and doc/corner-crossings.md records their results. The design notes (failures met, with cause and fix) are in doc/design-notes.md, the block
descriptions in doc/blocks/, and the review tables in doc/design_review.rst.

## Use

Two commands do all the set-up and work, from the project's root:

| command | what it does |
|---|---|
| `make` | builds the MASH for co-simulation and runs the typical lock on transistors (bench loop at tt), then writes doc/lock_tt.png |
| `make test` | runs the unit tests, then `signoff run` on each configuration in signoff/ |

The project needs these tools on the path: ngspice 45 with XSPICE d_cosim for Icarus, Icarus Verilog,
Verilator 5 (the logic bench), Yosys with read_slang (an RTL test), OpenVAF (model/tq_phase.va),
Python 3 with numpy, scipy, matplotlib and pytest, the klayout Python module for `make layout`
(`$PYTHON_EXE` if set, else python3), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`,
the project's sign-off command. The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. `.ci/run` installs the Python packages and runs `make test`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf blocks, one SPICE subcircuit a file, as listed in signoff/tumblequad.toml |
| cells/top/ | the levels above (tq_quad, tq_mmd, tq_analog), included by decks |
| benches/ | ngspice decks and bench loads, the logic's testbenches (benches/logic/, benches/reset/), behavioural stand-ins for development runs of the loop deck (benches/behav/), and benches/run, which runs one deck at a corner |
| benches/dev/ | development decks that no row, no datasheet figure and no bench script reads |
| rtl/ | synthesisable SystemVerilog: tq_digital and its blocks, and the MASH's co-simulation wrapper |
| model/ | the real-number SystemVerilog model, model/tq_phase.va, and the parameter tables of each corner (model/params/, written by `make model-params`) |
| tq/ | Python: MASH reference, linear loop, deck runner, measurements, the bench scripts, the plots and the datasheet's row table |
| signoff/ | the configuration, the locked limits and the pending list |
| mk/ | make fragments: co-simulation, corner crossings, oscillator start-up, bench iq over 30 seeds, model parameters, budget plots, logic, RTL and settling run |
| layout/ | the klayout.db script that draws tq_div2 (`make layout`) and its plot (`make layout-plot`) |
| tests/ | unit tests, their own inputs (tests/cases/) and the planted bugs of signoff's fault runs (tests/faults/) |
| doc/ | datasheet, design notes, block notes (doc/blocks/), corner crossings, the design review table and plots |
