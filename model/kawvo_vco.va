// ----------------------------------------------------------------------------
// kawvo_vco.va: behavioural model of the Kawvo LC VCO
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module kawvo_vco(p, n, vc, c0, c1, c2, c3, out);
    inout p, n;                 // tank
    input vc;                   // control
    input c0, c1, c2, c3;       // bank code, LSB first
    output out;                 // buffered tank, 0 to vdd
    electrical p, n, vc, c0, c1, c2, c3, out;
    electrical il;              // coil current: 1 V per mA

    // coil (benches/coil.spice)
    parameter real l    = 20e-9    from (0:inf);   // H, differential
    parameter real gc   = 1.0/754  from [0:inf);   // S, parallel loss
    // tank capacitance, differential (from the macro's .ac admittance)
    parameter real cfix = 6.6e-12  from (0:inf);   // F, code 0 at vc = vref
    parameter real cb0  = 0.21e-12 from [0:inf);   // F, bit 0
    parameter real cb1  = 0.43e-12 from [0:inf);   // F, bit 1
    parameter real cb2  = 0.86e-12 from [0:inf);   // F, bit 2
    parameter real cb3  = 1.72e-12 from [0:inf);   // F, bit 3
    parameter real vref = 0.9;                     // V, control of the fit's centre
    // C(vctrl) from runs driven at the running amplitude: the swing spreads each
    // slice's step, so the .ac C(vctrl) would overstate KVCO's bow (review R24)
    parameter real cv1  = 0.0;                     // F/V
    parameter real cv2  = 0.0;                     // F/V^2
    parameter real cv3  = 0.0;                     // F/V^3
    parameter real dcls = 0.0;                     // F, large-signal less small-signal C
    // conductance: loss at 400 MHz and the pair's tanh
    parameter real gl   = 0.5e-3   from [0:inf);   // S
    parameter real isat = 1.5e-3   from (0:inf);   // A
    parameter real vlim = 0.1      from (0:inf);   // V
    // pins
    parameter real vdd  = 1.8      from (0:inf);   // V, logic high of code and out
    parameter real vbit = 0.05     from (0:inf);   // V, width of a code pin's threshold
    parameter real vsq  = 0.005    from (0:inf);   // V, width of the buffer's threshold
    parameter real vcm  = 0.9;                     // V, tank common mode
    parameter real gcm  = 1e-6     from (0:inf);   // S, common-mode hold

    real v, b0, b1, b2, b3, dv, cbank, cvar, ctank;

    analog begin
        v  = V(p, n);
        // bank: a smooth step at vdd/2 on each code pin
        b0 = 0.5 * (1 + tanh((V(c0) - vdd / 2) / vbit));
        b1 = 0.5 * (1 + tanh((V(c1) - vdd / 2) / vbit));
        b2 = 0.5 * (1 + tanh((V(c2) - vdd / 2) / vbit));
        b3 = 0.5 * (1 + tanh((V(c3) - vdd / 2) / vbit));
        cbank = cfix + b0 * cb0 + b1 * cb1 + b2 * cb2 + b3 * cb3;
        // varactor: cubic about vref
        dv    = V(vc) - vref;
        cvar  = cv1 * dv + cv2 * dv * dv + cv3 * dv * dv * dv;
        ctank = cbank + cvar + dcls;

        // tank charge, loss and the pair's negative conductance
        I(p, n) <+ ctank * ddt(v);      // a code or control step moves no charge
        I(p, n) <+ (gl + gc) * v - isat * tanh(v / vlim);
        // coil: L di/dt = v, its current from p to n
        I(p, n)  <+ 1e-3 * V(il);
        I(il)    <+ l * 1e-3 * ddt(V(il)) - v;
        // common mode
        I(p) <+ gcm * (V(p) - vcm);
        I(n) <+ gcm * (V(n) - vcm);
        // buffer: the tank's sign, 0 to vdd
        V(out) <+ 0.5 * vdd * (1 + tanh(v / vsq));
    end
endmodule
