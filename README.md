# TumbleQuad

TumbleQuad is a 2.4 GHz quadrature LO generator IP in IHP SG13G2 for the low-IF receiver of a wireless
sensor-node SoC. It is a fractional-N charge-pump PLL from a 104 MHz reference. An npn13G2 LC oscillator
runs at twice the LO (4.800 to 4.967 GHz), and a CML divide-by-two makes I and Q, whose skew is trimmed by
switched capacitors on the Q latch. A constant 10 uA offset current sinks from the loop filter at all times,
so REF leads DIV by about 1.44 ns in lock and the PFD and pump never cross the up/down mismatch kink at zero
phase error.

```
ref ─► tq_pfd ─► tq_cp (+Ioff sink) ─► tq_lf ─vtune─► tq_vco ◄─ tq_coil
         ▲                               ▲ hold          │ band[4:0]
         │ div                                           ▼
      tq_mmd ◄──── I ◄──── tq_div2 (÷2, trim[4:0]) ◄─────┘
      (2/3 cells:        I, Q ─► tq_c2c ×4 ─► lo_ip lo_in lo_qp lo_qn ─► mixer switches
      1 CML, 3 TSPC)     Q ──► tq_dv23cml as a matched dummy
         ▲ p[4:0]
      tq_mash (clock div), 20-bit MASH-1-1-1 with an extra LSB held at 1
```

## Results

Every figure below is from schematic simulation at the typical corner (tt, 1.2 V and 1.5 V, 27 C).
No layout is drawn yet, so nothing is from an extracted layout. The run column names what made each
figure. Rows of the specification that have no bench yet are listed in signoff/pending and shown here as
pending.

| figure | value | source and run |
|---|---|---|
| loop on transistors, locked after a 0.3 ns reference step (row lock_tt) | locked = 1, no slip, vtune 0.406 to 0.547 V | schematic, bench loop (`signoff run`) |
| largest gap to the linear model after the step (row model_agreement_tt) | 30.0% of the step | schematic, bench loop |
| static offset, REF ahead of DIV | 1.414 ns | schematic, bench loop |
| settling to within 20 ps after the step | 0.525 us | schematic, bench loop |
| oscillator gain at the lock voltage, 2440 MHz LO | 216 MHz/V at 0.496 V, band 19 | schematic, bench loop |
| Icp up / down, Ioff at the lock voltage (DC) | 68.9 / 69.5 uA, 10.38 uA; charge gain in lock 57.2 uA | schematic, bench loop |
| oscillator range in the tuning window, 32 bands | 4465 to 5355 MHz (LO 2233 to 2678 MHz) | schematic, benches/dev/vco.sp |
| smallest overlap of adjacent bands | 51% | schematic, benches/dev/vco.sp |
| oscillator current | 3.0 to 3.2 mA from vdd_osc | schematic, benches/dev/vco.sp |
| Icp deviation, 0.25 V to vdd - 0.25 V | 1.16% | schematic, benches/cp_dc.sp |
| up/down mismatch, 0.25 V to vdd - 0.25 V | 1.62% | schematic, benches/cp_dc.sp |
| PFD reset pulse | 211 ps | schematic, benches/dev/pfd_reset.sp |
| I/Q error at trim code 16, untrimmed | -1.66 and +1.03 degrees | schematic, benches/dev/quad_top.sp |
| duty at code 16 (lo_ip, lo_in, lo_qp, lo_qn) | 50.8, 50.6, 50.8, 50.6% | schematic, benches/dev/quad_top.sp |
| MMD moduli 16 to 31, changing every period, 2.45 and 2.8 GHz | no period off | schematic, benches/dev/mmd_seq.sp, mmd_seq_2g8.sp |
| linear loop at the first-cut values | 1.01 MHz, 64.4 degrees, 0.71 dB | model, tests/test_loop.py |
| MASH RTL against the Python reference | bit-exact over 20,000 cycles at 0.077, 0.25, 0.5, 0.880 | RTL in Icarus, tests/test_mash.py |
| LO range, band overlap, peaking, jitter, spurs, I/Q rows, duty rows, power, corner lock rows, logic rows | pending | signoff/pending |

The lock transient is in doc/lock_tt.png and the band table in doc/tuning_tt.png. The design notes
(failures met, with cause and fix) are in doc/design-notes.md, the block descriptions in doc/blocks/,
and the review table in doc/design_review.rst.

## Use

Two commands do all the set-up and work, from the project's root:

| command | what it does |
|---|---|
| `make` | builds the MASH for co-simulation and runs the typical lock on transistors (bench loop at tt), then writes doc/lock_tt.png |
| `make test` | runs the unit tests, then `signoff run` on each configuration in signoff/ |

The project needs these tools on the path: ngspice 45 with XSPICE d_cosim for Icarus, Icarus Verilog,
Python 3 with numpy, scipy, matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and
`signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. `.ci/run` installs the Python packages and runs `make test`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf blocks, one SPICE subcircuit a file, as listed in signoff/tumblequad.toml |
| cells/top/ | the levels above (tq_quad, tq_mmd, tq_analog), included by decks |
| benches/ | ngspice decks and bench loads; benches/dev/ holds development decks that no row uses |
| rtl/ | synthesisable SystemVerilog |
| tq/ | Python: MASH reference, linear loop, deck builder, measurements and the loop bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests; own inputs in tests/cases/, outside files in tests/fixtures/ |
| doc/ | design notes, the design review table and plots |
