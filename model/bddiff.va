// Bulk-driven differentiator half

`include "disciplines.vams"

// current of a pair per siemens of its small-signal slope
`define SWING(v) (share * vn * (limexp((v) / vn) - 1) - (1 - share) * vp * (limexp(-(v) / vp) - 1))

module bddiff(x, y, o1, o2, o3);
    inout x, y, o1, o2, o3;
    electrical x, y, o1, o2, o3;

    // X and Y node loads
    parameter real gx = 0 from [0:inf);
    parameter real cx = 0;
    parameter real gy = 0 from [0:inf);
    parameter real cy = 0;

    // MIM between X and Y
    parameter real c = 0 from [0:inf);

    // output copies of Y: transconductance, output conductance, and the capacitance between the
    // Y node and the copy's output seen from each side, which differ in a charge-based device model
    parameter real gm1 = 0;
    parameter real gm2 = 0;
    parameter real gm3 = 0;
    parameter real go1 = 0 from [0:inf);
    parameter real go2 = 0 from [0:inf);
    parameter real go3 = 0 from [0:inf);
    parameter real cf1 = 0;
    parameter real cf2 = 0;
    parameter real cf3 = 0;
    parameter real cr1 = 0;
    parameter real cr2 = 0;
    parameter real cr3 = 0;

    // large swings: the gate-driven nfet's share of the slope, and the slope voltages of the
    // nfet and of the well-driven pfet
    parameter real share = 1 from [0:1];
    parameter real vn = 1 from (0:inf);
    parameter real vp = 1 from (0:inf);

    real sy;

    analog begin
        sy = `SWING(V(y));

        // diode-connected pairs with everything else on their nodes
        I(x) <+ gx * `SWING(V(x)) + cx * ddt(V(x));
        I(y) <+ gy * sy + cy * ddt(V(y));

        // MIM
        I(x, y) <+ c * ddt(V(x, y));

        // copies sink their share of the Y pair's current
        I(o1) <+ gm1 * sy + go1 * V(o1);
        I(o2) <+ gm2 * sy + go2 * V(o2);
        I(o3) <+ gm3 * sy + go3 * V(o3);
        I(o1) <+ cf1 * ddt(V(o1) - V(y));
        I(o2) <+ cf2 * ddt(V(o2) - V(y));
        I(o3) <+ cf3 * ddt(V(o3) - V(y));
        I(y) <+ cr1 * ddt(V(y) - V(o1)) + cr2 * ddt(V(y) - V(o2)) + cr3 * ddt(V(y) - V(o3));
    end
endmodule
