// Mixer model, parameter values written by corbleed model-fit from the whole sign-off run of commit 1164a38 at tt, extracted netlist (clean-clone CI)
`include "disciplines.vams"
`include "constants.vams"

module mixer(VDD, VSS, IFP, IFN, LOP, LON, RFP, RFN, IBIAS);
    inout VDD, VSS;
    input IFP, IFN, LOP, LON, IBIAS;
    output RFP, RFN;
    electrical VDD, VSS, IFP, IFN, LOP, LON, RFP, RFN, IBIAS;

    // Conversion: differential transconductance, its current limit and the
    // LO voltage that switches it
    parameter real gm = 0.00447389 from (0:inf);
    parameter real imax = 0.00110826 from (0:inf);
    parameter real vsw = 0.1 from (0:inf);
    parameter real sign = 1 from [-1:1];

    // Output: load and capacitance per side, bias current per side, supply current
    parameter real rl = 1146.87 from (0:inf);
    parameter real cout = 4.0817e-14 from [0:inf);
    parameter real icm = 0.000276642 from [0:inf);
    parameter real idd = 0.000587255 from [0:inf);

    // IF input: differential resistance, capacitance per pin, bias
    parameter real rin = 177.708 from (0:inf);
    parameter real cin = 1.91969e-12 from [0:inf);
    parameter real vif = 0.399685;

    // LO input: resistance and capacitance per pin, bias, feedthrough
    parameter real rlo = 4814.78 from (0:inf);
    parameter real clo = 5.38649e-14 from [0:inf);
    parameter real vlo = 0.879377;
    parameter real glo = 2.97894e-06;

    // Reference input
    parameter real rbias = 39969.7 from (0:inf);

    real switched, current;

    analog begin
        // Steer the limited IF current by the LO, and add the feedthrough
        switched = tanh(V(LOP, LON) / vsw);
        current = sign * (imax * tanh(gm * V(IFP, IFN) / imax) * switched + glo * V(LOP, LON));

        // Loads and the steered current
        I(VDD, RFP) <+ V(VDD, RFP) / rl + cout * ddt(V(VDD, RFP));
        I(VDD, RFN) <+ V(VDD, RFN) / rl + cout * ddt(V(VDD, RFN));
        I(RFP, VSS) <+ icm + current / 2;
        I(RFN, VSS) <+ icm - current / 2;
        I(VDD, VSS) <+ idd - 2 * icm;

        // Input pins held at their bias
        I(IFP, VSS) <+ 2 * (V(IFP, VSS) - vif) / rin + cin * ddt(V(IFP, VSS));
        I(IFN, VSS) <+ 2 * (V(IFN, VSS) - vif) / rin + cin * ddt(V(IFN, VSS));
        I(LOP, VSS) <+ (V(LOP, VSS) - vlo) / rlo + clo * ddt(V(LOP, VSS));
        I(LON, VSS) <+ (V(LON, VSS) - vlo) / rlo + clo * ddt(V(LON, VSS));
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    end
endmodule
