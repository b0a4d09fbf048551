// hiward register bank testbench

`timescale 1ns/1ps

module hiward_bank_tb;

    localparam WIDTH = 8;
    localparam PERIOD = 10.0;

    // Short pulse under the filter's threshold, long one above its path delay, as Icarus rejects by path delay.
    // The threshold is the PATHPULSE$A$X and the delay the slower path delay of hiward_filter1_1 in verilog/hiward.v.
    localparam FILTER_THRESHOLD = 0.226;
    localparam FILTER_DELAY = 0.52;
    localparam SHORT_PULSE = 0.7 * FILTER_THRESHOLD;
    localparam LONG_PULSE = 0.8;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg en = 1'b0;
    reg [WIDTH-1:0] d = {WIDTH{1'b0}};
    wire [WIDTH-1:0] q;
    wire [WIDTH-1:0] qg;
    wire [WIDTH-1:0] qt;

    reg [WIDTH-1:0] expected = {WIDTH{1'b0}};
    reg [WIDTH-1:0] expected_tmr = {WIDTH{1'b0}};
    integer seed = 1;
    integer checks = 0;
    integer i;
    integer k;
    integer cycle;

    hiward_bank dut (.clk(clk), .rst_n(rst_n), .en(en), .d(d), .q(q), .qg(qg), .qt(qt));

    always #(PERIOD / 2) clk = ~clk;

    // Compare q and the TMR flip-flops' qt with the model away from the clock edge
    task check(input [8*40-1:0] what);
        begin
            checks = checks + 1;
            if (q !== expected) begin
                $display("bench: FAIL %0s at %0.3f ns: q %b, expected %b", what, $realtime, q, expected);
                $fatal(1, "bench: mismatch");
            end
            checks = checks + 1;
            if (qt !== expected_tmr) begin
                $display("bench: FAIL %0s at %0.3f ns: qt %b, expected %b", what, $realtime, qt, expected_tmr);
                $fatal(1, "bench: mismatch");
            end
        end
    endtask

    // Step one clock cycle and update the model
    task step(input load, input [WIDTH-1:0] data);
        begin
            @(negedge clk);
            en = load;
            d = data;
            @(posedge clk);
            if (load)
                expected = data;
            if (rst_n)
                expected_tmr = data;
            #(PERIOD / 4);
        end
    endtask

    // Force or release the Q of each copy, one flag per copy
    reg [3*WIDTH-1:0] forced = {3*WIDTH{1'b0}};
    reg [3*WIDTH-1:0] forced_value = {3*WIDTH{1'b0}};

    genvar gb, gc;
    generate
        for (gb = 0; gb < WIDTH; gb = gb + 1) begin : fault_bit
            for (gc = 0; gc < 3; gc = gc + 1) begin : fault_copy
                always @(forced[3 * gb + gc] or forced_value[3 * gb + gc]) begin
                    if (forced[3 * gb + gc])
                        force dut.voted.bits[gb].copies[gc].ff.Q = forced_value[3 * gb + gc];
                    else
                        release dut.voted.bits[gb].copies[gc].ff.Q;
                end
            end
        end
    endgenerate

    // Force or release the second voter's output of each bit, which the guard gate compares with q
    reg [WIDTH-1:0] vote_forced = {WIDTH{1'b0}};
    reg [WIDTH-1:0] vote_value = {WIDTH{1'b0}};

    generate
        for (gb = 0; gb < WIDTH; gb = gb + 1) begin : fault_vote
            always @(vote_forced[gb] or vote_value[gb]) begin
                if (vote_forced[gb])
                    force dut.voted.bits[gb].copies[1].vote.X = vote_value[gb];
                else
                    release dut.voted.bits[gb].copies[1].vote.X;
            end
        end
    endgenerate

    // Count the edges behind the filters as well, because a short pulse that got
    // through but missed the clock edge would leave q alone
    integer filtered_edges = 0;

    always @(dut.d_filtered)
        filtered_edges = filtered_edges + 1;

    // Pulse one bit of d away from q so that the filtered pulse straddles a loading clock edge
    task pulse(input integer bit_index, input real width, input passes, input [8*40-1:0] what);
        begin
            @(negedge clk);
            en = 1'b1;
            d = expected;
            #(PERIOD / 2 - FILTER_DELAY - width / 2);
            filtered_edges = 0;
            d[bit_index] = ~expected[bit_index];
            #(width);
            d[bit_index] = expected[bit_index];
            @(posedge clk);
            if (passes)
                expected[bit_index] = ~expected[bit_index];
            expected_tmr = expected;
            #(PERIOD / 4);
            checks = checks + 1;
            if (filtered_edges !== (passes ? 2 : 0)) begin
                $display("bench: FAIL %0s on bit %0d at %0.3f ns: %0d edges behind the filter, expected %0d", what,
                         bit_index, $realtime, filtered_edges, passes ? 2 : 0);
                $fatal(1, "bench: mismatch");
            end
            check(what);
        end
    endtask

    task check_guard(input integer bit_index, input value, input [8*40-1:0] what);
        begin
            checks = checks + 1;
            if (qg[bit_index] !== value) begin
                $display("bench: FAIL %0s at %0.3f ns: qg[%0d] %b, expected %b", what, $realtime, bit_index,
                         qg[bit_index], value);
                $fatal(1, "bench: mismatch");
            end
        end
    endtask

    task force_copy(input integer bit_index, input integer copy, input value);
        begin
            forced_value[3 * bit_index + copy] = value;
            forced[3 * bit_index + copy] = 1'b1;
        end
    endtask

    task release_copy(input integer bit_index, input integer copy);
        forced[3 * bit_index + copy] = 1'b0;
    endtask

    initial begin
        $display("bench: hiward_bank, %0d bits, three copies each", WIDTH);

        // Clear on reset
        #(PERIOD * 1.5);
        check("reset");
        rst_n = 1'b1;
        step(1'b0, 8'hff);
        check("hold after reset");
        $display("bench: reset clears every bit");

        // Load when enabled, hold otherwise
        for (cycle = 0; cycle < 64; cycle = cycle + 1) begin
            step($random(seed) & 1, $random(seed));
            check("load or hold");
        end
        $display("bench: 64 cycles of random load and hold pass");

        // The TMR flip-flops hold while d moves between clock edges
        for (cycle = 0; cycle < 8; cycle = cycle + 1) begin
            step($random(seed) & 1, $random(seed));
            @(negedge clk);
            d = ~d;
            #(PERIOD / 4);
            check("hold while d moves");
            d = ~d;
        end
        $display("bench: qt loads d on every clock edge and holds while d moves between edges");

        // A single wrong copy never reaches q, with or without a load
        for (i = 0; i < WIDTH; i = i + 1) begin
            for (k = 0; k < 3; k = k + 1) begin
                force_copy(i, k, ~expected[i]);
                #1;
                check("single copy forced");
                step(1'b0, $random(seed));
                check("single copy forced, hold");
                step(1'b1, $random(seed));
                check("single copy forced, load");
                force_copy(i, k, ~expected[i]);
                step(1'b0, $random(seed));
                check("single copy forced, hold after load");
                release_copy(i, k);
                #1;
                check("single copy released");
            end
        end
        $display("bench: a single forced copy of each of the %0d bits never reaches q", WIDTH);

        // Two wrong copies do reach q
        for (i = 0; i < WIDTH; i = i + 1) begin
            for (k = 0; k < 3; k = k + 1) begin
                // Stay between clock edges, where the feedback voters would
                // load the wrong value into every copy
                @(negedge clk);
                force_copy(i, k, ~expected[i]);
                force_copy(i, (k + 1) % 3, ~expected[i]);
                #1;
                checks = checks + 1;
                if (q[i] !== ~expected[i]) begin
                    $display("bench: FAIL two forced copies of bit %0d not seen on q at %0.3f ns", i, $realtime);
                    $fatal(1, "bench: mismatch");
                end
                release_copy(i, k);
                release_copy(i, (k + 1) % 3);
                #1;
                check("two copies released");
            end
        end
        $display("bench: two forced copies of each bit reach q");

        // The guard gate follows its two voters where they agree and holds where they disagree
        for (cycle = 0; cycle < 2; cycle = cycle + 1) begin
            step(1'b1, cycle ? 8'haa : 8'h55);
            check("load before the guard");
            for (i = 0; i < WIDTH; i = i + 1) begin
                @(negedge clk);
                #1;
                check_guard(i, expected[i], "guard with agreeing voters");
                vote_value[i] = ~expected[i];
                vote_forced[i] = 1'b1;
                #2;
                check("second voter forced");
                check_guard(i, expected[i], "guard holding while the voters disagree");
                vote_forced[i] = 1'b0;
                #1;
                check_guard(i, expected[i], "guard after the second voter is released");
            end
        end
        $display("bench: the guard gate of each bit holds while its voters disagree, at either value");

        // Pulse each bit high and low, the long pulse flipping it each time
        for (i = 0; i < WIDTH; i = i + 1) begin
            for (k = 0; k < 2; k = k + 1) begin
                pulse(i, SHORT_PULSE, 1'b0, "short pulse");
                step(1'b0, $random(seed));
                check("hold after a short pulse");
                pulse(i, LONG_PULSE, 1'b1, "long pulse");
                step(1'b0, $random(seed));
                check("hold after a long pulse");
            end
        end
        $display("bench: a %0.3f ns pulse on each bit of d, high or low, never reaches a register", SHORT_PULSE);
        $display("bench: a %0.3f ns pulse on each bit of d, high or low, is registered", LONG_PULSE);
        $display("bench: the filter's threshold is %0.3f ns and its path delay %0.3f ns", FILTER_THRESHOLD,
                 FILTER_DELAY);

        // Clear again on reset
        rst_n = 1'b0;
        expected = {WIDTH{1'b0}};
        expected_tmr = {WIDTH{1'b0}};
        #1;
        check("second reset");
        $display("bench: PASS, %0d checks", checks);
        $finish;
    end

endmodule
