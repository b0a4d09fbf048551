// hiward register bank

// One lane per hiward row cell. A new cell gets a lane module of its own and
// one instance in hiward_bank.
module hiward_bank (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire [7:0] d,
    output wire [7:0] q,
    output wire [7:0] qg,
    output wire [7:0] qt
);

    wire [7:0] d_filtered;
    wire [7:0] q_second;

    hiward_bank_filtered #(.WIDTH(8)) filtered (
        .a(d[7:0]), .x(d_filtered[7:0])
    );

    hiward_bank_voted #(.WIDTH(8)) voted (
        .clk(clk), .rst_n(rst_n), .en(en), .d(d_filtered[7:0]), .q(q[7:0]), .q_second(q_second[7:0])
    );

    hiward_bank_tmr #(.WIDTH(8)) tmr (
        .clk(clk), .rst_n(rst_n), .d(d_filtered[7:0]), .q(qt[7:0])
    );

    hiward_bank_guarded #(.WIDTH(8)) guarded (
        .a(q[7:0]), .b(q_second[7:0]), .x(qg[7:0])
    );

endmodule

// Delay filters of hiward_filter1_1 on the data inputs
module hiward_bank_filtered #(
    parameter WIDTH = 8
) (
    input  wire [WIDTH-1:0] a,
    output wire [WIDTH-1:0] x
);

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bits
            hiward_filter1_1 filter (.A(a[i]), .X(x[i]));
        end
    endgenerate

endmodule

// TMR flip-flops of hiward_tmrdfrq_1 on the filtered data, loading every cycle
module hiward_bank_tmr #(
    parameter WIDTH = 8
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire [WIDTH-1:0] d,
    output wire [WIDTH-1:0] q
);

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bits
            hiward_tmrdfrq_1 flop (.D(d[i]), .CLK(clk), .RESET_B(rst_n), .Q(q[i]));
        end
    endgenerate

endmodule

// TMR lane of kit flip-flops voted by hiward_maj3_1
module hiward_bank_voted #(
    parameter WIDTH = 8
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire             en,
    input  wire [WIDTH-1:0] d,
    output wire [WIDTH-1:0] q,
    output wire [WIDTH-1:0] q_second
);

    genvar i, k;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bits
            wire [2:0] copy_q;
            wire [2:0] copy_d;
            wire [2:0] voted;

            // Give each copy a feedback voter of its own, so a strike on one
            // voter's output near a clock edge corrupts one copy only.
            for (k = 0; k < 3; k = k + 1) begin : copies
                sg13g2_mux2_1 hold_mux (
                    .A0(voted[k]), .A1(d[i]), .S(en), .X(copy_d[k])
                );
                sg13g2_dfrbp_1 ff (
                    .CLK(clk), .D(copy_d[k]), .RESET_B(rst_n),
                    .Q(copy_q[k]), .Q_N()
                );
                hiward_maj3_1 vote (
                    .A(copy_q[0]), .B(copy_q[1]), .C(copy_q[2]), .X(voted[k])
                );
            end

            assign q[i] = voted[0];
            assign q_second[i] = voted[1];
        end
    endgenerate

endmodule

// Guard gates of hiward_tgg_1 on two voted outputs of each bit, which pass a
// value once both voters agree on it and hold while they disagree
module hiward_bank_guarded #(
    parameter WIDTH = 8
) (
    input  wire [WIDTH-1:0] a,
    input  wire [WIDTH-1:0] b,
    output wire [WIDTH-1:0] x
);

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bits
            hiward_tgg_1 guard (.A(a[i]), .B(b[i]), .X(x[i]));
        end
    endgenerate

endmodule
