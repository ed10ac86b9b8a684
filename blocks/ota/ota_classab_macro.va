// ----------------------------------------------------------------------------
// ota_classab_macro.va  behavioural model of the class AB OTA
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module ota_classab_macro(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical lag;

    parameter real gm       = 1m   from (0:inf);
    parameter real gain     = 3000 from (1:inf);
    parameter real source   = 100u from (0:inf);
    parameter real sink     = 100u from (0:inf);
    parameter real pole     = 10M  from (0:inf);
    parameter real quiet    = 40u  from [0:inf);
    parameter real rbias    = 120k from (0:inf);
    parameter real headroom = 0.1  from (0:inf);
    parameter real cin      = 50f  from [0:inf);

    real drive, current, ro;

    analog begin
        ro = gain / gm;

        // Non-dominant pole as a unit-gain lag on the input difference
        I(lag) <+ V(lag) - V(inp, inn);
        I(lag) <+ ddt(V(lag)) / (`M_TWO_PI * pole);

        // Slew limits, separate for each direction
        drive = gm * V(lag);
        if (drive > 0)
            current = source * tanh(drive / source);
        else
            current = sink * tanh(drive / sink);

        // Output current drawn from the rails, soft clamp near each rail
        I(vdd, out) <+ max(current, 0) / (1 + exp((V(out, vss) - V(vdd, vss) + headroom) / 0.01));
        I(out, vss) <+ max(-current, 0) / (1 + exp((headroom - V(out, vss)) / 0.01));
        I(out, vss) <+ V(out, vss) / ro;

        // Gate capacitance of the input pair, which the loop probe's
        // current run needs on the inn side
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // Quiescent current and the bias input
        I(vdd, vss) <+ quiet;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
