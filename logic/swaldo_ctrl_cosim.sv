// swaldo controller for d_cosim

// Keep one input and one output vector, so that the order of the d_cosim
// nodes does not depend on how Verilator lays out the ports. d_cosim maps
// the first node in each bracket to the highest bit.
//
// cal leaves inverted. d_cosim holds every output at 0 through the operating
// point and until its first step, and an all-zero vector must then read as
// the reset state. The deck turns cal_n back with a digital inverter.
module swaldo_ctrl_cosim (
    input  logic [3:0] inputs,
    output logic [9:0] outputs
);

    logic       cal;
    logic       eq;
    logic       strobe;
    logic [5:0] trim;
    logic       ready;

    swaldo_ctrl controller (
        .clk     (inputs[3]),
        .en      (inputs[2]),
        .bias_ok (inputs[1]),
        .cmp     (inputs[0]),
        .cal     (cal),
        .eq      (eq),
        .strobe  (strobe),
        .trim    (trim),
        .ready   (ready)
    );

    assign outputs = {~cal, eq, strobe, trim, ready};

endmodule
