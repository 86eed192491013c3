// ---------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of the power-good blanking
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb #(
    parameter real RatioHigh   = 35.0 / 63.0,
    parameter real RatioLow    = 34.0 / 63.0,
    parameter real OffsetFall  = 0.0,
    parameter real OffsetRise  = 0.0,
    parameter real DetectDelay = 410.0,
    parameter real WakeTime    = 750.0,
    parameter real VddWork     = 0.70
);

    // -----------------------------------------------------------------------
    // Bench settings
    // -----------------------------------------------------------------------

    localparam real VrefLevel     = 0.600;
    localparam real VddNominal    = 1.2;
    localparam real HalfPeriod    = 250.0;     // 2 MHz CLK
    localparam real RampStep      = 10.0;
    localparam int  BlankingEdges = 8;
    localparam real BlankingMin   = 3500.0;    // release to PGOOD at 2 MHz
    localparam real BlankingMax   = 4000.0;
    localparam int  ListedMax     = 100;

    // Stimulus instants lie 130 ns after a CLK edge, which the comparator's
    // delays move to 40 or 130 ns after one. A release meets an edge only
    // where a case puts it there.
    localparam real EventPhase    = 130.0;

    // The reference leaves PGOOD open (either level is accepted) while VDD is
    // within TripBand of a threshold and within TimeBand of a delay's end.
    localparam real TripBand      = 0.5e-3;
    localparam real TimeBand      = 2.0;

    // The checker samples half-way between the integer instants at which the
    // stimulus and the model change, so it never races them.
    localparam real PollPhase     = 0.5;
    localparam real PollStep      = 1.0;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    real  vdd;
    real  vref;
    logic pd;
    logic clk;
    logic clk_run;
    logic pgood;

    tolrail_model #(
        .RatioHigh   (RatioHigh),
        .RatioLow    (RatioLow),
        .OffsetFall  (OffsetFall),
        .OffsetRise  (OffsetRise),
        .DetectDelay (DetectDelay),
        .WakeTime    (WakeTime),
        .VddWork     (VddWork)
    ) dut (
        .VDD   (vdd),
        .VREF  (vref),
        .PD    (pd),
        .CLK   (clk),
        .PGOOD (pgood)
    );

    // CLK keeps its phase while stopped, so edges stay on the 250 ns grid
    initial clk = 1'b0;

    always #(HalfPeriod)
        if (clk_run)
            clk = ~clk;

    // -----------------------------------------------------------------------
    // Reference
    // -----------------------------------------------------------------------

    // Three-valued: x marks an instant that the analog delays leave open.
    // The edge count is kept as a range for the same reason.
    logic    above_ref   = 1'bx;
    realtime above_from  = 0.0;
    realtime above_since = 0.0;
    logic    detect_ref  = 1'bx;
    logic    powered_ref = 1'b0;
    realtime powered_from  = 0.0;
    realtime powered_since = 0.0;
    logic    awake_ref;
    logic    comp_ref;
    logic    release_ref = 1'b0;
    logic    done_ref;
    logic    pgood_ref   = 1'b0;
    int      count_low   = 0;
    int      count_high  = 0;

    realtime release_start;
    realtime release_sure;
    logic    blanking_clean = 1'b0;

    function automatic real fall_trip();
        return (vref + OffsetFall) / RatioHigh;
    endfunction

    function automatic real rise_trip();
        return (vref + OffsetRise) / RatioLow;
    endfunction

    function automatic logic level_above(input real value, input real level, input real band);
        if (value > level + band)
            return 1'b1;
        if (value < level - band)
            return 1'b0;
        return 1'bx;
    endfunction

    function automatic logic select(input logic choice, input logic when_high, input logic when_low);
        if (choice === 1'b1)
            return when_high;
        if (choice === 1'b0)
            return when_low;
        return (when_high === when_low) ? when_high : 1'bx;
    endfunction

    // Inertial detection delay: a change of above_ref reaches detect_ref only
    // once it has stood for DetectDelay. A change through an open level may
    // have begun as early as above_from.
    task automatic settle_detect(input realtime now);
        if (above_ref !== detect_ref) begin
            if (now - above_since >= DetectDelay + TimeBand)
                detect_ref = above_ref;
            else if (now - above_from > DetectDelay - TimeBand)
                detect_ref = 1'bx;
        end
    endtask

    // Wake-up: high WakeTime after the bias is powered, low at once without it
    function automatic logic wake_level(input realtime now);
        if (powered_ref === 1'b0)
            return 1'b0;
        if (now - powered_from < WakeTime - TimeBand)
            return 1'b0;
        if (powered_ref === 1'b1 && now - powered_since >= WakeTime + TimeBand)
            return 1'b1;
        return 1'bx;
    endfunction

    task automatic update();
        realtime now;
        logic    above_now;
        logic    powered_now;
        logic    release_now;
        logic    pgood_now;
        int      pass;

        now = $realtime;

        // PGOOD selects the threshold, so repeat until the loop settles
        for (pass = 0; pass < 4; pass++) begin

            // Comparator
            above_now = select(pgood_ref, level_above(vdd, fall_trip(), TripBand),
                               level_above(vdd, rise_trip(), TripBand));
            settle_detect(now);
            if (above_now !== above_ref) begin
                if (above_ref === detect_ref)
                    above_from = now;
                above_ref   = above_now;
                above_since = now;
            end
            settle_detect(now);

            // Bias
            powered_now = pd ? 1'b0 : level_above(vdd, VddWork, TripBand);
            if (powered_now !== powered_ref) begin
                if (powered_ref === 1'b0)
                    powered_from = now;
                if (powered_now === 1'b1)
                    powered_since = now;
                powered_ref = powered_now;
            end
            awake_ref = wake_level(now);
            comp_ref  = awake_ref & detect_ref;

            // Release and blanking
            release_now = comp_ref & ~pd;
            if (release_now !== release_ref) begin
                if (release_ref === 1'b0) begin
                    release_start  = now;
                    release_sure   = now;
                    blanking_clean = clk_run;
                end
                if (release_now === 1'b1)
                    release_sure = now;
                else if (release_ref === 1'b1)
                    blanking_clean = 1'b0;
                release_ref = release_now;
            end
            if (release_ref === 1'b0) begin
                count_low  = 0;
                count_high = 0;
            end else if (release_ref === 1'bx) begin
                count_low = 0;
            end
            if (count_low >= BlankingEdges)
                done_ref = 1'b1;
            else if (count_high >= BlankingEdges)
                done_ref = 1'bx;
            else
                done_ref = 1'b0;

            pgood_now = release_ref & done_ref;
            if (pgood_now === pgood_ref)
                break;
            pgood_ref = pgood_now;
        end
    endtask

    // An edge during an open release may or may not count
    always @(posedge clk) begin
        update();
        if (release_ref === 1'b1) begin
            count_low  = (count_low  < BlankingEdges) ? count_low  + 1 : count_low;
            count_high = (count_high < BlankingEdges) ? count_high + 1 : count_high;
        end else if (release_ref === 1'bx) begin
            count_high = (count_high < BlankingEdges) ? count_high + 1 : count_high;
        end
        update();
    end

    always @(vdd or vref or pd)
        update();

    always @(negedge clk_run)
        blanking_clean = 1'b0;

    // -----------------------------------------------------------------------
    // Checker
    // -----------------------------------------------------------------------

    string test_case = "start";
    int    failures  = 0;
    int    samples   = 0;
    int    open_samples = 0;
    logic  mismatch_open = 1'b0;
    logic  rose = 1'b0;
    logic  fell = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (failures <= ListedMax)
            $display("failure: %0.3f ns %s: %s", $realtime, test_case, message);
        else if (failures == ListedMax + 1)
            $display("note: failures after the first %0d are counted, not listed", ListedMax);
    endtask

    function automatic string level_name(input logic value);
        if (value === 1'bx)
            return "open";
        return $sformatf("%b", value);
    endfunction

    // A pulse that the poll cannot see as a level is caught by its edges
    task automatic check();
        logic mismatch;

        if (rose && pgood === 1'b0 && pgood_ref === 1'b0)
            fail("PGOOD pulsed high, expected low throughout");
        if (fell && pgood === 1'b1 && pgood_ref === 1'b1)
            fail("PGOOD pulsed low, expected high throughout");
        rose = 1'b0;
        fell = 1'b0;

        samples++;
        if ($isunknown(pgood_ref))
            open_samples++;

        mismatch = $isunknown(pgood) || (!$isunknown(pgood_ref) && pgood !== pgood_ref);
        if (mismatch && !mismatch_open)
            fail($sformatf("PGOOD %b, expected %s", pgood, level_name(pgood_ref)));
        mismatch_open = mismatch;
    endtask

    always @(posedge pgood)
        rose = 1'b1;

    always @(negedge pgood)
        fell = 1'b1;

    // Release to PGOOD, where CLK ran without a stop and the release was
    // never in doubt
    always @(posedge pgood) begin
        update();
        if (blanking_clean && release_ref === 1'b1) begin
            if ($realtime - release_start < BlankingMin - TimeBand)
                fail($sformatf("PGOOD %0.1f ns after the release, expected %0.0f to %0.0f ns",
                               $realtime - release_start, BlankingMin, BlankingMax));
            else if ($realtime - release_sure > BlankingMax + TimeBand)
                fail($sformatf("PGOOD %0.1f ns after the release, expected %0.0f to %0.0f ns",
                               $realtime - release_sure, BlankingMin, BlankingMax));
        end
    end

    initial begin
        #(PollPhase);
        forever begin
            update();
            check();
            #(PollStep);
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus helpers
    // -----------------------------------------------------------------------

    task automatic begin_case(input string name);
        test_case = name;
        $display("case %s", name);
    endtask

    task automatic to_grid();
        real phase;
        real wait_time;

        phase     = $realtime - HalfPeriod * $floor($realtime / HalfPeriod);
        wait_time = EventPhase - phase;
        if (wait_time <= 0.0)
            wait_time = wait_time + HalfPeriod;
        #(wait_time);
    endtask

    task automatic ramp(input real level, input real duration);
        real start;
        int  steps;
        int  step;

        to_grid();
        start = vdd;
        steps = $rtoi(duration / RampStep);
        for (step = 1; step <= steps; step++) begin
            #(RampStep);
            vdd = start + (level - start) * step / steps;
        end
    endtask

    task automatic dip(input real level, input real width);
        to_grid();
        vdd = level;
        #(width);
        vdd = VddNominal;
    endtask

    task automatic pulse_pd(input real width);
        to_grid();
        pd = 1'b1;
        #(width);
        pd = 1'b0;
    endtask

    // PD falls so that the wake-up ends lead ns ahead of the fourth rising
    // edge after the one it starts from (behind it for a negative lead)
    task automatic release_near_edge(input real lead);
        @(posedge clk);
        #100;
        pd = 1'b1;
        #(8.0 * HalfPeriod - lead - WakeTime - 100.0);
        pd = 1'b0;
    endtask

    task automatic stop_clk(input logic level);
        to_grid();
        if (clk !== level)
            #(HalfPeriod);
        clk_run = 1'b0;
    endtask

    task automatic start_clk();
        to_grid();
        clk_run = 1'b1;
    endtask

    // Bench errors stop the run, because a case that does not reach its
    // state tests nothing
    task automatic expect_steady();
        if (pgood_ref !== 1'b1)
            $fatal(1, "bench error: %s does not end with PGOOD expected high", test_case);
    endtask

    task automatic expect_blanking();
        if (!(release_ref === 1'b1 && count_high > 0 && count_high < BlankingEdges))
            $fatal(1, "bench error: %s is not inside the blanking", test_case);
    endtask

    task automatic expect_low();
        if (pgood_ref !== 1'b0)
            $fatal(1, "bench error: %s expects PGOOD low here", test_case);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    initial begin
        vdd     = 0.0;
        vref    = VrefLevel;
        pd      = 1'b0;
        clk_run = 1'b1;

        // Power-up and power-down
        begin_case("power_up");
        ramp(VddNominal, 100000.0);
        #10000;
        expect_steady();

        begin_case("pd_one_cycle");
        pulse_pd(2.0 * HalfPeriod);
        #10000;
        expect_steady();

        begin_case("pd_long");
        pulse_pd(20000.0);
        #10000;
        expect_steady();

        begin_case("pd_between_edges");
        pulse_pd(100.0);
        #10000;
        expect_steady();

        begin_case("pd_in_blanking");
        pulse_pd(2.0 * HalfPeriod);
        #2000;
        expect_blanking();
        pulse_pd(2.0 * HalfPeriod);
        #10000;
        expect_steady();

        begin_case("release_before_edge");
        release_near_edge(5.0);
        #10000;
        expect_steady();

        begin_case("release_after_edge");
        release_near_edge(-5.0);
        #10000;
        expect_steady();

        // Dips shorter and longer than the detection delay
        begin_case("dip_short");
        dip(1.0, 200.0);
        #5000;
        expect_steady();

        begin_case("dip_short_in_blanking");
        pulse_pd(2.0 * HalfPeriod);
        #2000;
        expect_blanking();
        dip(1.0, 200.0);
        #10000;
        expect_steady();

        begin_case("dip_in_blanking");
        pulse_pd(2.0 * HalfPeriod);
        #2000;
        expect_blanking();
        dip(1.0, 1000.0);
        #10000;
        expect_steady();

        begin_case("dip_long");
        dip(1.0, 2000.0);
        #10000;
        expect_steady();

        begin_case("dip_train");
        repeat (5) begin
            dip(1.0, 200.0);
            #100;
        end
        #5000;
        expect_steady();

        begin_case("dip_below_delay");
        dip(1.0, DetectDelay - 30.0);
        #5000;
        expect_steady();

        begin_case("dip_above_delay");
        dip(1.0, DetectDelay + 30.0);
        #10000;
        expect_steady();

        // Hysteresis
        begin_case("dip_between_trips");
        dip(1.095, 5000.0);
        #5000;
        expect_steady();

        begin_case("pd_between_trips");
        to_grid();
        vdd = 1.095;
        #2000;
        expect_steady();
        pulse_pd(2.0 * HalfPeriod);
        #5000;
        expect_low();
        to_grid();
        vdd = VddNominal;
        #10000;
        expect_steady();

        begin_case("slow_fall");
        ramp(1.0, 40000.0);
        #5000;
        expect_low();
        ramp(VddNominal, 40000.0);
        #10000;
        expect_steady();

        // CLK stopped and restarted
        begin_case("clk_stop_low_in_blanking");
        pulse_pd(2.0 * HalfPeriod);
        #2000;
        expect_blanking();
        stop_clk(1'b0);
        #5000;
        start_clk();
        #10000;
        expect_steady();

        begin_case("clk_stop_high_in_blanking");
        pulse_pd(2.0 * HalfPeriod);
        #2000;
        expect_blanking();
        stop_clk(1'b1);
        #5000;
        start_clk();
        #10000;
        expect_steady();

        begin_case("clk_stop_steady");
        stop_clk(1'b0);
        #10000;
        expect_steady();
        start_clk();
        #2000;
        expect_steady();

        begin_case("pd_clk_stopped");
        stop_clk(1'b1);
        pulse_pd(2.0 * HalfPeriod);
        #10000;
        expect_low();
        start_clk();
        #10000;
        expect_steady();

        begin_case("dip_clk_stopped");
        stop_clk(1'b0);
        dip(1.0, 2000.0);
        #10000;
        expect_low();
        start_clk();
        #10000;
        expect_steady();

        // Supply collapse below the working supply
        begin_case("collapse");
        dip(0.5, 2000.0);
        #10000;
        expect_steady();

        begin_case("collapse_short");
        dip(0.5, 200.0);
        #10000;
        expect_steady();

        // PD held through a power cycle
        begin_case("power_cycle_pd");
        to_grid();
        pd = 1'b1;
        ramp(0.0, 20000.0);
        #5000;
        ramp(VddNominal, 100000.0);
        #5000;
        expect_low();
        to_grid();
        pd = 1'b0;
        #10000;
        expect_steady();

        begin_case("pd_release_in_ramp");
        to_grid();
        pd = 1'b1;
        ramp(0.0, 20000.0);
        #5000;
        ramp(0.9, 75000.0);
        to_grid();
        pd = 1'b0;
        ramp(VddNominal, 25000.0);
        #10000;
        expect_steady();

        begin_case("power_down");
        ramp(0.0, 100000.0);
        #5000;
        expect_low();

        begin_case("fast_power_up");
        ramp(VddNominal, 20000.0);
        #10000;
        expect_steady();

        $display("note: PGOOD left open at %0d of %0d samples", open_samples, samples);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
