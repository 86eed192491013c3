// ---------------------------------------------------------------------------
// tolrail_logic.sv  blanking counter for the power-good output
// ---------------------------------------------------------------------------

module tolrail_logic (
    input  logic clk,
    input  logic pd,
    input  logic comp,
    output logic done
);

    // Edges 1 and 2 load the synchroniser and gated edges 3 to 8 step the
    // count, so the eighth edge after release is the one that sees count 5.
    localparam logic [2:0] LastCount = 3'd5;

    logic       clear_n;
    logic [1:0] sync;
    logic       count_enable;
    logic       count_clk;
    logic [2:0] count;

    // Asynchronous clear
    assign clear_n = comp & ~pd;

    // Release synchroniser
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            sync <= '0;
        else
            sync <= {sync[0], 1'b1};

    // Counter clock, stopped in clear and once done
    assign count_enable = sync[1] & ~done;

    tolrail_clock_gate count_gate (
        .clk    (clk),
        .enable (count_enable),
        .gclk   (count_clk)
    );

    // Count and done flag
    always_ff @(posedge count_clk or negedge clear_n)
        if (!clear_n) begin
            count <= '0;
            done  <= 1'b0;
        end else begin
            count <= count + 3'd1;
            if (count == LastCount)
                done <= 1'b1;
        end

endmodule
