`timescale 1ps / 1fs

module sequencer_bench;

    // 160 MHz
    localparam real PERIOD = 6250;
    // schedule in CLK edges
    // The first STORE fall comes on the sixteenth edge after RST_N rises, and VALID ten edges after each
    // STORE fall. STORE falls four edges after WIN falls, and in the first storage never before edge 16.
    localparam integer FIRST_FALL_EDGE = 16;
    localparam integer FALL_TO_VALID_EDGES = 10;
    localparam integer CONVERSION_EDGES = 16;
    localparam integer GRANT_TO_FALL_EDGES = 4;

    logic        CLK = 0;
    logic        RST_N;
    logic        WE = 0;
    logic        D = 0;
    logic [63:0] X = '0;
    logic [63:0] WSEL = '0;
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

    behavioural_column column (
        .CLK       (CLK),
        .STROBE_EN (STROBE_EN),
        .DAC       (DAC),
        .WE        (WE),
        .WIN       (WIN),
        .D         (D),
        .X         (X),
        .WSEL      (WSEL),
        .CMP       (CMP),
        .count     (count)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    integer     failures = 0;
    string      case_name = "power_up";
    integer     edge_index = 0;
    integer     release_edge = 0;
    bit         armed = 0;
    bit         first_storage = 0;
    integer     last_fall = -1;
    integer     expected_fall = -1;
    integer     expected_valid = -1;
    integer     win_fall_edge = -1;
    logic [6:0] expected_code;
    logic       we_at_edge;
    logic       previous_store;
    logic       previous_win;
    logic       previous_valid;
    logic [6:0] previous_code;
    integer     valid_count = 0;
    integer     valid_edge;
    logic [6:0] valid_code;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("failure: %s: %s, edge %0d after release", case_name, message, edge_index - release_edge);
    endtask

    function automatic bit at_reset_values();
        return STORE === 1'b1 && EN === 1'b0 && HALF === 1'b0 && STROBE_EN === 1'b0 && WIN === 1'b0
            && DAC === 7'b1111111 && CODE === 7'd0 && VALID === 1'b0;
    endfunction

    function automatic string edge_name(input integer index);
        if (index < 0)
            return "none";
        return $sformatf("%0d", index - release_edge);
    endfunction

    task automatic remember_outputs();
        previous_store = STORE;
        previous_win   = WIN;
        previous_valid = VALID;
        previous_code  = CODE;
    endtask

    // reset assertion
    // STORE, WIN, CODE and VALID are checked 0.1 ps after RST_N falls, before any CLK edge could move them.
    // The trial path's registers reset at a CLK rise, so every output is checked from the first CLK rise with
    // RST_N low, in check_edge.
    always @(negedge RST_N) begin
        #0.1;
        armed = 1;
        if (!(STORE === 1'b1 && WIN === 1'b0 && CODE === 7'd0 && VALID === 1'b0))
            fail("STORE, WIN, CODE or VALID did not take its reset value when RST_N fell");
        first_storage  = 0;
        last_fall      = -1;
        expected_fall  = -1;
        expected_valid = -1;
        win_fall_edge  = -1;
    end

    // reset release
    always @(posedge RST_N) begin
        release_edge  = edge_index;
        first_storage = 1;
        expected_fall = release_edge + FIRST_FALL_EDGE;
        remember_outputs();
    end

    // outputs after each rising edge
    always @(posedge CLK) begin
        we_at_edge = WE;
        edge_index = edge_index + 1;
        #0.1;
        if (armed)
            check_edge(we_at_edge);
    end

    task automatic check_edge(input logic we_sampled);
        integer since;
        integer phase;
        bit     store_fell;
        bit     win_fell;
        bit     phase_zero;

        if (!RST_N) begin
            if (!at_reset_values())
                fail("outputs not at their reset values at a CLK rise with RST_N low");
            return;
        end
        if (^{STORE, EN, HALF, STROBE_EN, WIN, DAC, CODE, VALID} === 1'bx)
            fail("an output is unknown");

        store_fell = previous_store === 1'b1 && STORE === 1'b0;
        win_fell   = previous_win === 1'b1 && WIN === 1'b0;

        // write grant
        phase_zero = !first_storage && (edge_index - 1 == last_fall + 12 || edge_index - 1 == win_fall_edge);
        if (previous_win === 1'b1) begin
            if (we_sampled && WIN !== 1'b1)
                fail("WIN fell while WE was high");
            if (!we_sampled && WIN !== 1'b0)
                fail("WIN stayed high after WE was sampled low");
        end else if (WIN === 1'b1) begin
            if (!we_sampled)
                fail("WIN rose while WE was low");
            if (!first_storage && !phase_zero)
                fail("WIN rose outside phase 0");
            expected_fall = -1;
        end else if (phase_zero && we_sampled) begin
            fail("WE sampled high in phase 0 was not granted");
        end
        if (WIN === 1'b1 && STORE !== 1'b1)
            fail("WIN high out of storage");
        if (win_fell) begin
            win_fall_edge = edge_index;
            expected_fall = edge_index + GRANT_TO_FALL_EDGES;
            if (first_storage && expected_fall < release_edge + FIRST_FALL_EDGE)
                expected_fall = release_edge + FIRST_FALL_EDGE;
        end

        // STORE fall
        if (store_fell) begin
            if (edge_index != expected_fall)
                fail($sformatf("STORE fell, expected at edge %s", edge_name(expected_fall)));
            first_storage  = 0;
            last_fall      = edge_index;
            expected_fall  = edge_index + CONVERSION_EDGES;
            expected_valid = edge_index + FALL_TO_VALID_EDGES;
            expected_code  = count;
        end else if (edge_index == expected_fall) begin
            fail("STORE did not fall");
        end

        // schedule by phase
        since = last_fall < 0 ? -1 : edge_index - last_fall;
        if (since >= 0 && since < 12) begin
            phase = 4 + since;
            if (STORE !== 1'b0)
                fail($sformatf("STORE high in phase %0d", phase));
            if (EN !== (phase >= 5 && phase <= 13) || HALF !== (phase >= 5 && phase <= 13))
                fail($sformatf("EN or HALF wrong in phase %0d", phase));
            if (STROBE_EN !== (phase >= 6 && phase <= 12))
                fail($sformatf("STROBE_EN wrong in phase %0d", phase));
            if (phase == 5 && DAC !== 7'b0111111)
                fail("DAC is not the first trial in phase 5");
            if ((phase == 4 || phase >= 14) && DAC !== 7'b1111111)
                fail($sformatf("DAC not all high in phase %0d", phase));
            if (phase <= 14 && count !== expected_code)
                fail("the count moved during the conversion");
        end else if (STORE !== 1'b1 || EN !== 1'b0 || HALF !== 1'b0 || STROBE_EN !== 1'b0 || DAC !== 7'b1111111) begin
            fail("controls out of their storage levels in storage");
        end

        // VALID and CODE
        if (VALID === 1'b1 && edge_index != expected_valid)
            fail("VALID high out of phase 14");
        if (VALID !== 1'b1 && edge_index == expected_valid)
            fail("VALID missing in phase 14");
        if (VALID === 1'b1 && edge_index == expected_valid && CODE !== expected_code)
            fail($sformatf("CODE %0d for a count of %0d", CODE, expected_code));
        if (CODE !== previous_code && !(VALID === 1'b1 && previous_valid !== 1'b1))
            fail("CODE changed between VALIDs");
        if (VALID === 1'b1) begin
            valid_count = valid_count + 1;
            valid_edge  = edge_index - release_edge;
            valid_code  = CODE;
        end

        remember_outputs();
    endtask

    // stimulus helpers
    // Each helper acts 0.2 ps after an edge, once the monitor has counted and checked it.
    task automatic next_edge();
        @(posedge CLK);
        #0.2;
    endtask

    task automatic next_fall();
        @(negedge CLK);
    endtask

    function automatic logic [63:0] rows(input integer number);
        return number >= 64 ? '1 : (64'd1 << number) - 64'd1;
    endfunction

    // the edge that starts phase of the running schedule
    task automatic to_phase(input integer phase);
        integer waited;
        waited = 0;
        do begin
            next_edge();
            waited = waited + 1;
        end while (waited < 40 && !(last_fall >= 0 && ((edge_index - last_fall) % 16 + 16) % 16 == (phase + 12) % 16));
        if (waited >= 40)
            fail($sformatf("phase %0d never came", phase));
    endtask

    task automatic to_edge_after_release(input integer index);
        while (edge_index - release_edge < index)
            next_edge();
    endtask

    // next VALID, its count and its edge after release
    // The monitor checks CODE against the column's count. This task checks that the count is the one that
    // the case set, and when the VALID came.
    task automatic expect_code(input integer wanted, input integer wanted_edge = -1);
        integer seen;
        integer waited;
        seen = valid_count;
        waited = 0;
        while (valid_count == seen && waited < 3 * CONVERSION_EDGES) begin
            next_edge();
            waited = waited + 1;
        end
        if (valid_count == seen)
            fail($sformatf("no VALID for a count of %0d", wanted));
        else if (expected_code !== wanted)
            fail($sformatf("the column counted %0d where the case sets %0d", expected_code, wanted));
        else if (wanted_edge >= 0 && valid_edge != wanted_edge)
            fail($sformatf("first VALID at edge %0d, expected %0d", valid_edge, wanted_edge));
    endtask

    // RST_N asserted 1 ns after a falling edge, released offset ps after a rising edge
    // The task returns 0.05 ps after the release, once the monitor has taken the release edge.
    task automatic reset_and_release(input real offset);
        next_fall();
        #1000;
        RST_N = 0;
        repeat (3)
            next_edge();
        @(posedge CLK);
        #offset;
        RST_N = 1;
        #0.05;
    endtask

    task automatic request(input logic [63:0] selected, input logic level);
        next_fall();
        WSEL = selected;
        D    = level;
        WE   = 1;
    endtask

    task automatic withdraw();
        next_fall();
        WE = 0;
    endtask

    // cases
    real    offsets [8] = '{1, 9, 1563, 3124, 4688, 6241, 6245, 6249};
    integer offset_counts [8] = '{1, 63, 32, 17, 0, 64, 5, 42};
    integer number;

    initial begin
        // power-up, and a grant held past the first storage
        case_name = "first_storage_grant";
        #1000;
        reset_and_release(2000);
        X = '1;
        to_edge_after_release(4);
        request('1, 1);
        next_edge();
        if (WIN !== 1'b1)
            fail("WIN did not rise at the edge after WE rose in the first storage");
        to_edge_after_release(19);
        withdraw();
        expect_code(64, 34);

        // every count, back to back
        case_name = "every_count";
        for (number = 0; number <= 64; number = number + 1) begin
            to_phase(15);
            next_fall();
            X = rows(number);
            expect_code(number);
        end

        // a grant in phase 0
        case_name = "phase_zero_grant";
        to_phase(0);
        request(rows(10), 0);
        next_edge();
        if (WIN !== 1'b1)
            fail("WIN did not rise after WE was sampled high in phase 0");
        repeat (3)
            next_edge();
        withdraw();
        expect_code(54);

        // a request in phase 2 waits for the next phase 0
        case_name = "phase_two_request";
        to_phase(2);
        request(rows(32), 0);
        expect_code(54);
        to_phase(0);
        if (WIN !== 1'b0)
            fail("WIN rose before phase 0");
        next_edge();
        if (WIN !== 1'b1)
            fail("WIN did not rise at the end of phase 0");
        withdraw();
        expect_code(32);

        // 32 rows written between the bit 5 and bit 4 decisions
        case_name = "write_during_conversion";
        to_phase(8);
        request(rows(32), 1);
        expect_code(32);
        to_phase(0);
        next_edge();
        if (WIN !== 1'b1)
            fail("WIN did not rise at the end of phase 0");
        withdraw();
        expect_code(64);

        // reset in phase 9, released mid-cycle
        case_name = "reset_in_conversion";
        to_phase(15);
        next_fall();
        X = rows(37);
        to_phase(9);
        reset_and_release(2000);
        expect_code(37, FIRST_FALL_EDGE + FALL_TO_VALID_EDGES);

        // a short grant within the first storage does not move its end
        case_name = "short_first_grant";
        reset_and_release(3000);
        to_edge_after_release(5);
        request(rows(10), 1);
        to_edge_after_release(7);
        withdraw();
        expect_code(37, FIRST_FALL_EDGE + FALL_TO_VALID_EDGES);

        // a grant that ends within the last four cycles of the first storage lengthens it
        case_name = "late_first_grant";
        reset_and_release(4000);
        to_edge_after_release(10);
        request(rows(10), 1);
        to_edge_after_release(13);
        withdraw();
        expect_code(37, 14 + GRANT_TO_FALL_EDGES + FALL_TO_VALID_EDGES);

        // reset released at eight offsets within one period
        for (number = 0; number < 8; number = number + 1) begin
            case_name = $sformatf("release_%0d_ps", $rtoi(offsets[number]));
            reset_and_release(offsets[number]);
            X = rows(offset_counts[number]);
            expect_code(offset_counts[number], FIRST_FALL_EDGE + FALL_TO_VALID_EDGES);
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

    // watchdog
    initial begin
        #(3000 * PERIOD);
        case_name = "watchdog";
        fail("the bench did not finish");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
