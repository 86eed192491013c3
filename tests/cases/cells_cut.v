module test_cut (Y, A);
	output Y;
	input A;
	specify
		ifnone 
