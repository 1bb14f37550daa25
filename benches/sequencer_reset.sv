`timescale 1ps / 1fs

module sequencer_reset;

    // 160 MHz
    localparam real PERIOD = 6250;

    logic        CLK = 0;
    logic        RST_N;
    logic        WE;
    logic        CMP;
    logic        STORE;
    logic        EN;
    logic        HALF;
    logic        STROBE_EN;
    logic        WIN;
    logic [6:0]  DAC;
    logic [6:0]  CODE;
    logic        VALID;
    logic [6:0]  count;

    sequencer device (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .CMP       (CMP),
        .WE        (WE),
        .STORE     (STORE),
        .EN        (EN),
        .HALF      (HALF),
        .STROBE_EN (STROBE_EN),
        .WIN       (WIN),
        .DAC       (DAC),
        .CODE      (CODE),
        .VALID     (VALID)
    );

    // The rows are idle, so the count is known although the weights are not.
    behavioural_column column (
        .CLK       (CLK),
        .STROBE_EN (STROBE_EN),
        .DAC       (DAC),
        .WE        (WE),
        .WIN       (WIN),
        .D         (1'b0),
        .X         (64'd0),
        .WSEL      (64'd0),
        .CMP       (CMP),
        .count     (count)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    logic [19:0] outputs;
    logic [19:0] unknown = '0;
    bit          armed = 0;
    bit          clocked = 0;
    integer      index;

    // STORE, WIN, CODE and VALID, which take their reset values as soon as RST_N falls
    localparam logic [19:0] HELD = {1'b1, 3'b000, 1'b1, 7'd0, 7'h7f, 1'b1};

    assign outputs = {STORE, EN, HALF, STROBE_EN, WIN, DAC, CODE, VALID};

    function automatic string output_name(input integer bit_index);
        if (bit_index == 19) return "STORE";
        if (bit_index == 18) return "EN";
        if (bit_index == 17) return "HALF";
        if (bit_index == 16) return "STROBE_EN";
        if (bit_index == 15) return "WIN";
        if (bit_index >= 8)  return $sformatf("DAC[%0d]", bit_index - 8);
        if (bit_index >= 1)  return $sformatf("CODE[%0d]", bit_index - 1);
        return "VALID";
    endfunction

    task automatic look(input logic [19:0] looked);
        integer bit_index;
        for (bit_index = 0; bit_index < 20; bit_index = bit_index + 1)
            if (looked[bit_index] && outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    // outputs 0.1 ps after every clock edge, reset edge and output change
    // The registers of the trial path reset at a CLK rise, so every output is looked at from the first CLK
    // rise with RST_N low, and before it only those that hold without CLK.
    always @(CLK or RST_N or outputs)
        if (armed)
            #0.1 look(clocked ? '1 : HELD);

    initial begin
        // RST_N asserted before the first CLK edge, so that no register leaves X by an edge with RST_N unknown
        #1000;
        RST_N = 0;
        WE    = 0;
        #0.1;
        armed = 1;
        look(HELD);
        @(posedge CLK);
        #0.1;
        clocked = 1;
        look('1);
        repeat (3)
            @(posedge CLK);
        #2000;
        RST_N = 1;
        // the synchroniser, the first storage and the first conversion
        repeat (40)
            @(posedge CLK);
        #(PERIOD / 2);
        for (index = 19; index >= 0; index = index - 1)
            if (unknown[index])
                $display("unknown: %s", output_name(index));
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
