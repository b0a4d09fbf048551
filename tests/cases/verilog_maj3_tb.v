// hiward_maj3_1 model testbench

`timescale 1ns/1ps

module verilog_maj3_tb;
	reg A, B, C;
	wire X;
	integer vector, errors;
	real start, changed;

	hiward_maj3_1 voter (.X(X), .A(A), .B(B), .C(C));

	always @(X)
		changed = $realtime;

	initial begin
		errors = 0;

		// walk every input vector
		for (vector = 0; vector < 8; vector = vector + 1) begin
			{A, B, C} = vector[2:0];
			#2;
			if (X !== ((A & B) | (B & C) | (C & A))) begin
				$display("mismatch A=%b B=%b C=%b X=%b", A, B, C, X);
				errors = errors + 1;
			end else
				$display("vector A=%b B=%b C=%b X=%b", A, B, C, X);
		end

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

		if (errors == 0)
			$display("all vectors match");
		$finish;
	end
endmodule
