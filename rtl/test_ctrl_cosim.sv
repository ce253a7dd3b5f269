// Single-vector wrapper of test_ctrl for the ngspice d_cosim shim.
`timescale 1ns / 1ps

module test_ctrl_cosim (
    input  logic [8:0] pins_in,
    output logic [7:0] pins_out
);

    // The shim maps d_cosim pin 0 to the vector MSB, so the order below is
    // the pin order of the SPICE shell.
    test_ctrl core (
        .clk   (pins_in[8]),
        .test  (pins_in[7]),
        .pd    (pins_in[6]),
        .qcode (pins_in[5:1]),
        .det   (pins_in[0]),
        .qsel  (pins_out[7:3]),
        .kick  (pins_out[2]),
        .sdo   (pins_out[1]),
        .done  (pins_out[0])
    );

endmodule
