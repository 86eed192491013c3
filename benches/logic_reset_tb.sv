// ---------------------------------------------------------------------------
// logic_reset_tb.sv  clear of the blanking logic from unknown flops
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

    // -----------------------------------------------------------------------
    // Bench settings
    // -----------------------------------------------------------------------

    localparam real HalfPeriod = 250.0;    // 2 MHz CLK
    localparam real VddNominal = 1.2;
    localparam real VddLost    = 0.5;      // below the model's working supply
    localparam real VrefLevel  = 0.600;
    localparam real EndTime    = 25000.0;
    localparam real PollPhase  = 0.5;
    localparam real PollStep   = 1.0;

    // -----------------------------------------------------------------------
    // Devices under test
    // -----------------------------------------------------------------------

    // Nothing is initialised, so every flop starts unknown. The logic of
    // comp_first has its own CLK, held low around its clear to show that the
    // clear needs no edge.
    logic clk       = 1'b0;
    logic clk_b     = 1'b0;
    logic clk_b_run = 1'b1;

    always #(HalfPeriod) clk = ~clk;

    always #(HalfPeriod)
        if (clk_b_run)
            clk_b = ~clk_b;

    logic pd_a   = 1'b0;
    logic comp_a = 1'b1;
    logic done_a;

    tolrail_logic pd_first (
        .clk  (clk),
        .pd   (pd_a),
        .comp (comp_a),
        .done (done_a)
    );

    logic pd_b   = 1'b0;
    logic comp_b = 1'b1;
    logic done_b;

    tolrail_logic comp_first (
        .clk  (clk_b),
        .pd   (pd_b),
        .comp (comp_b),
        .done (done_b)
    );

    // The model's comparator reads low by itself DetectDelay after time zero
    // (an unknown PGOOD selects a zero tap), so both model clears come first.
    real  vref  = VrefLevel;
    real  vdd_c = VddNominal;
    logic pd_c  = 1'b0;
    logic pgood_c;

    tolrail_model model_pd_first (
        .VDD   (vdd_c),
        .VREF  (vref),
        .PD    (pd_c),
        .CLK   (clk),
        .PGOOD (pgood_c)
    );

    real  vdd_d = VddNominal;
    logic pd_d  = 1'b0;
    logic pgood_d;

    tolrail_model model_comp_first (
        .VDD   (vdd_d),
        .VREF  (vref),
        .PD    (pd_d),
        .CLK   (clk),
        .PGOOD (pgood_d)
    );

    // -----------------------------------------------------------------------
    // Unknown counter
    // -----------------------------------------------------------------------

    localparam int Outputs = 6;

    string names [Outputs] = '{
        "pd_first.done",
        "comp_first.done",
        "model_pd_first.done",
        "model_pd_first.PGOOD",
        "model_comp_first.done",
        "model_comp_first.PGOOD"
    };

    logic [Outputs-1:0] armed     = '0;
    logic [Outputs-1:0] open_flag = '0;
    int                 unknowns  = 0;

    function automatic logic output_value(input int index);
        case (index)
            0: return done_a;
            1: return done_b;
            2: return model_pd_first.done;
            3: return pgood_c;
            4: return model_comp_first.done;
            default: return pgood_d;
        endcase
    endfunction

    // Each stretch of an unknown output after its clear counts once
    task automatic watch(input int index);
        logic value;

        value = output_value(index);
        if (armed[index] && $isunknown(value)) begin
            if (!open_flag[index]) begin
                unknowns++;
                $display("unknown: %0.3f ns %s is %b after its clear", $realtime, names[index], value);
            end
            open_flag[index] = 1'b1;
        end else begin
            open_flag[index] = 1'b0;
        end
    endtask

    task automatic watch_all();
        int index;

        for (index = 0; index < Outputs; index++)
            watch(index);
    endtask

    always @(done_a or done_b or model_pd_first.done or pgood_c or model_comp_first.done or pgood_d)
        watch_all();

    initial begin
        #(PollPhase);
        forever begin
            watch_all();
            #(PollStep);
        end
    end

    // A known output before the clear would let a missing clear pass
    task automatic clear_from_unknown(input int first, input int last);
        int index;

        for (index = first; index <= last; index++) begin
            if (!$isunknown(output_value(index)))
                $fatal(1, "bench error: %s is %b before its clear, so the test cannot see a missing clear",
                       names[index], output_value(index));
        end
    endtask

    task automatic arm(input int first, input int last);
        int index;

        for (index = first; index <= last; index++)
            armed[index] = 1'b1;
    endtask

    // -----------------------------------------------------------------------
    // Sequences
    // -----------------------------------------------------------------------

    // Logic alone, PD then COMP low, with CLK running
    initial begin
        #2129;
        clear_from_unknown(0, 0);
        #1 pd_a = 1'b1;
        #1 arm(0, 0);
        #999 comp_a = 1'b0;
        #1000 pd_a = 1'b0;
        #1000 comp_a = 1'b1;
        #10000 comp_a = 1'b0;
        #1000 comp_a = 1'b1;
    end

    // Logic alone, COMP low then PD, with CLK stopped through the clear
    initial begin
        #1630 clk_b_run = 1'b0;
        #499;
        clear_from_unknown(1, 1);
        #1 comp_b = 1'b0;
        #1 arm(1, 1);
        #999 pd_b = 1'b1;
        #1000 comp_b = 1'b1;
        #1000 pd_b = 1'b0;
        #750 clk_b_run = 1'b1;
    end

    // Model, PD then COMP low through the lost bias
    initial begin
        #99;
        clear_from_unknown(2, 3);
        #1 pd_c = 1'b1;
        #1 arm(2, 3);
        #199 vdd_c = VddLost;
        #1830 pd_c = 1'b0;
        #1000 vdd_c = VddNominal;
    end

    // Model, COMP low through the lost bias, then PD
    initial begin
        #99;
        clear_from_unknown(4, 5);
        #1 vdd_d = VddLost;
        #1 arm(4, 5);
        #199 pd_d = 1'b1;
        #1830 vdd_d = VddNominal;
        #1000 pd_d = 1'b0;
    end

    initial begin
        #(EndTime);
        watch_all();
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
