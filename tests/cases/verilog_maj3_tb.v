// hiward_maj3_1 model testbench

`timescale 1ns/1ps

module verilog_maj3_tb;
	reg A, B, C;
	wire X;
	real start, changed;

	hiward_maj3_1 voter (.X(X), .A(A), .B(B), .C(C));

	always @(X)
		changed = $realtime;

	initial begin
		// time a rise through B
		{A, B, C} = 3'b100;
		#2;
		start = $realtime;
		B = 1;
		#2;
		$display("rise B to X %0.3f ns", changed - start);

		// time a fall through A
		start = $realtime;
		A = 0;
		#2;
		$display("fall A to X %0.3f ns", changed - start);
		$finish;
	end
endmodule
