`include "constants.vams"
`include "disciplines.vams"

module ota_va(inp, inn, out, outx, vss);
    inout inp, inn, out, outx, vss;
    electrical inp, inn, out, outx, vss;
    electrical p1, p2;

    // TRANSCONDUCTANCE AND POLES
    parameter real gm = 0.4m from (0:inf);          // low-frequency transconductance (S)
    parameter real fp1 = 300M from (0:inf);         // parasitic poles (Hz)
    parameter real fp2 = 1G from (0:inf);

    // OUTPUTS
    parameter real gout = 0.5u from [0:inf);        // output conductance of out (S)
    parameter real goutx = 0.5u from [0:inf);       // output conductance of outx (S)
    parameter real cout = 0 from [0:inf);
    parameter real coutx = 0 from [0:inf);
    parameter real vout0 = 1.25 from (-inf:inf);    // quiescent level of out (V)
    parameter real voutx0 = 1.65 from (-inf:inf);   // quiescent level of outx (V)

    // LARGE SIGNAL
    parameter real ilim = 1 from (0:inf);           // output current limit (A), 1 A is linear
    parameter real knee = 0 from [0:inf);           // cubic term of the limit's argument

    // INPUTS
    parameter real cid = 0 from [0:inf);            // inp to inn (F)
    parameter real cic = 0 from [0:inf);            // each input to vss (F)

    // limit tanh(u + cubic u^3) with u = current / limit has a slope of 1 at the centre whatever
    // the limit, so the small-signal gm stays as fitted. It is a function because the installed
    // OpenVAF dropped the cid branch below when module-level variables carried this expression.
    analog function real compressed;
        input current, limit, cubic;
        real current, limit, cubic;
        begin
            compressed = limit * tanh(current / limit + cubic * pow(current / limit, 3));
        end
    endfunction

    analog begin
        // Each internal node holds 1 S and 1/(2 pi fp) F, so it follows the node before it
        // through one pole.
        I(p1, vss) <+ V(p1, vss) - V(inp, inn) + ddt(V(p1, vss)) / (`M_TWO_PI * fp1);
        I(p2, vss) <+ V(p2, vss) - V(p1, vss) + ddt(V(p2, vss)) / (`M_TWO_PI * fp2);

        // Both outputs source the compressed gm V(p2) into their nets
        I(out, vss) <+ -compressed(gm * V(p2, vss), ilim, knee)
                       + gout * (V(out, vss) - vout0) + cout * ddt(V(out, vss));
        I(outx, vss) <+ -compressed(gm * V(p2, vss), ilim, knee)
                        + goutx * (V(outx, vss) - voutx0) + coutx * ddt(V(outx, vss));

        // The pair's gate capacitance reaches the other input through the tail, so part of it
        // sits across the inputs, where it lets n3 move the vcm line through g4.
        I(inp, inn) <+ cid * ddt(V(inp, inn));
        I(inp, vss) <+ cic * ddt(V(inp, vss));
        I(inn, vss) <+ cic * ddt(V(inn, vss));
    end
endmodule
