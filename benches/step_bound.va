// step_bound: a bench element that bounds the simulator's time step while its enable is high
//
// A conductance of 1 mS from its node to ground, nothing else; while V(en) > 0.5 V it asks the simulator for a
// time step of at most tmax ($bound_step), so that a bench can run one part of a transient at a smaller largest
// step than the tran command's TMAX (ngspice takes one TMAX for the whole run). It sits on a node of its own,
// driven by a bench source through a resistor, and touches no node of the IP. The bound is a truncation-error
// limit, not a breakpoint: the integration order and method (trap) are kept, and no step is cut to a tenth as
// at a source's corner.
`include "disciplines.vams"

module step_bound(en);
    inout en;
    electrical en;
    parameter real tmax = 2.5e-12 from (0:inf);

    analog begin
        I(en) <+ 1e-3 * V(en);
        if (V(en) > 0.5)
            $bound_step(tmax);
    end
endmodule
