`timescale 1ns / 1ps
// d_cosim maps one input and one output vector, msb first onto the node lists
module heir_trim_search_cosim (
    input  logic [7:0] pins,
    output logic [5:0] outs
);
    heir_trim_search search (
        .clk(pins[6]), .rst_n(pins[5]), .pd(pins[7]), .search_en(pins[4]), .trim_pins(pins[3:1]),
        .lead(pins[0]), .trim(outs[5:3]), .half(outs[2]), .slicer_en(outs[1]), .done(outs[0])
    );
endmodule
