`include "disciplines.vams"
`include "constants.vams"

module tq_phase(vtune, p3, p2, p1, p0, div, phase, vdd, vss);
  inout vtune, p3, p2, p1, p0, div, phase, vdd, vss;
  electrical vtune, p3, p2, p1, p0, div, phase, vdd, vss;
  electrical dlogp;

  // OSCILLATOR ABOUT THE LOCK POINT
  parameter real f0 = 4.88e9 from (0:inf);        // Hz at v0, twice the LO
  parameter real v0 = 0.6;
  parameter real k1 = 150e6;                      // Hz/V
  parameter real k2 = 0.0;                        // Hz/V^2

  // LOAD ON VTUNE
  parameter real cvar = 0.63e-12 from [0:inf);
  parameter real ileak = 0.0;                     // A drawn at v0
  parameter real gleak = 0.0;                     // A/V about v0

  // DIVIDER
  parameter real pmsb = 16 from (0:inf);          // p[4], held at 1
  parameter real vlogic = 1.2 from (0:inf);       // MASH line high level, the corner's vdd
  parameter real tdelay = 0.3e-9 from [0:inf);   // oscillator edge to divided edge
  parameter real tp0 = 0.0;                       // added while p0 is high
  parameter real tp1 = 0.0;                       // added while p1 is high
  parameter real tp01 = 0.0;                      // added while both are high, beyond the two
  parameter real trise = 60e-12 from (0:inf);     // 10 to 90%
  parameter real rout = 500 from (0:inf);

  // PHASE STATE
  parameter real psi0 = 0.0;                      // divided cycles at the operating point
  parameter real tvalid = 0.0 from [0:inf);       // the MASH lines hold a modulus from here on
  parameter real scale = 1e-6 from (0:inf);       // A per cycle/s on the phase node

  real dv, f_osc, modulus, rate, frac, gate, b0, b1, delay, shift, steep, level;

  analog begin
    // MODULUS FROM THE MASH LINES
    // The high level is a parameter. With V(vdd) in the divisor the operating point failed.
    modulus = pmsb + (8 * V(p3, vss) + 4 * V(p2, vss) + 2 * V(p1, vss) + V(p0, vss)) / vlogic;

    // DIVIDED RATE
    dv = V(vtune, vss) - v0;
    f_osc = f0 + k1 * dv + k2 * dv * dv;
    rate = f_osc / (2 * modulus);

    // The MASH moves p just after each divided edge. Counting the cycle in oscillator periods
    // (psi = k + count / p) makes a new modulus apply to the whole cycle in progress, so the
    // bridge's ramp leaves no error. frac runs from -0.5 to 0.5, and the modulus is still at 0.5.
    frac = V(phase) - floor(V(phase) + 0.5);
    I(dlogp) <+ V(dlogp) - 1e-9 * ddt(ln(modulus));

    // The phase is pinned to psi0 at the operating point, where an integrator has no solution.
    // Before tvalid the lines only change the rate, because the first change of p is the
    // co-simulation starting up, not a new modulus. The ddt stays outside the branches, which
    // would otherwise start their own charge state at 0 when they are first taken.
    gate = ($abstime < tvalid) ? 0 : 1;
    I(phase) <+ scale * ddt(V(phase));
    if ($abstime <= 0)
      I(phase) <+ 1e3 * scale * (V(phase) - psi0);
    else
      I(phase) <+ scale * (gate * frac * V(dlogp) / 1e-9 - rate);

    // DIVIDED EDGE
    // The delay is a phase shift at the present rate, because absdelay does not compile right.
    // The first 2/3 cell moves the edge with the p0 and p1 that stand on its pins at the edge.
    // The MASH changes them only after the edge, so the shift moves while div is already high.
    b0 = V(p0, vss) / vlogic;
    b1 = V(p1, vss) / vlogic;
    delay = tdelay + tp0 * b0 + tp1 * b1 + tp01 * b0 * b1;
    shift = delay * rate;
    steep = 2 * atanh(0.8) / (2 * `M_PI * rate * trise);
    level = 0.5 * (1 + tanh(steep * sin(2 * `M_PI * (V(phase) - shift))));
    I(div, vss) <+ (V(div, vss) - level * V(vdd, vss)) / rout;

    // VARACTOR AND LEAKAGE
    I(vtune, vss) <+ cvar * ddt(V(vtune, vss)) + ileak + gleak * dv;
  end
endmodule
