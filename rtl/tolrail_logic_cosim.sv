// ---------------------------------------------------------------------------
// tolrail_logic_cosim.sv  d_cosim view of the blanking counter
// ---------------------------------------------------------------------------

// The d_cosim shim drives the first node of the instance's input list onto
// the highest bit of the vector, so the node order is clk, pd, comp.

module tolrail_logic_cosim (
    input  logic [2:0] in,
    output logic [0:0] out
);

    tolrail_logic core (
        .clk  (in[2]),
        .pd   (in[1]),
        .comp (in[0]),
        .done (out[0])
    );

endmodule
