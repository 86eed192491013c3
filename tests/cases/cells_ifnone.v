module test_cell (Y, A, B);
	output Y;
	input A, B;
	and (Y, A, B);
	specify
		if (B == 1'b1)
			(posedge A => (Y : A)) = (0.0,0.0);
		ifnone 
			(posedge A => (Y : A)) = (0.0,0.0);
		ifnone
			(negedge B => (Y : B)) = (0.0,0.0);
		ifnone
			(A => Y) = (0.0,0.0);
	endspecify
endmodule
