`timescale 1ps / 1ps

// d_cosim maps the first net of each list to the highest bit
module sequencer_cosim (
    input  wire [3:0]  inputs,
    output wire [19:0] outputs
);

    sequencer core (
        .CLK       (inputs[3]),
        .RST_N     (inputs[2]),
        .CMP       (inputs[1]),
        .WE        (inputs[0]),
        .STORE     (outputs[19]),
        .EN        (outputs[18]),
        .HALF      (outputs[17]),
        .STROBE_EN (outputs[16]),
        .WIN       (outputs[15]),
        .DAC       (outputs[14:8]),
        .CODE      (outputs[7:1]),
        .VALID     (outputs[0])
    );

endmodule
