`include "disciplines.vams"

// ngspice holds one maximum step for a whole transient, so a long quiet stretch before the
// 94 GHz part of a run would cost as much as the carrier part; this device bounds the step
// only while its control node is high
module step_limit(control);
    inout control;
    electrical control;

    parameter real fine = 0.5e-12 from (0:inf);
    parameter real coarse = 20e-12 from (0:inf);

    analog begin
        $bound_step(V(control) > 0.5 ? fine : coarse);
    end
endmodule
