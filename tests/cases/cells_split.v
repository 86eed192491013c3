	specify
		ifnone
			(posedge A => (Y : A)) =
				(0.0,0.0);
	endspecify
