// Self-checking bench of test_counter over frequency, phase and interrupted windows.

`timescale 1ns/1ps

module counter_tb;

    localparam real TCLK_NS     = 10.0;
    localparam real WINDOW_NS   = 200.0;
    localparam real DONE_MIN_NS = 320.0;   // window cannot have closed before
    localparam real DONE_MAX_NS = 450.0;   // timeout included
    localparam real HOLD_NS     = 120.0;
    localparam real CUT_NS      = 200.0;   // mid-window, after test rises
    localparam int  PHASES      = 50;

    logic       tclk  = 1'b0;
    logic       test  = 1'b0;
    logic       rst_n = 1'b0;
    logic       stall = 1'b0;
    logic       div_clk;
    logic       div_en;
    logic       boost_en;
    logic [7:0] count;
    logic       done;
    real        frequency_hz = 2.44e9;
    real        start_ns = 10.0;
    real        frequencies [3] = '{2.2e9, 2.44e9, 2.7e9};
    real        gaps [3] = '{0.2, 2.0, 50.0};

    int    seed = 24405;               // fixed, so every run draws the same phases
    int    failures = 0;
    int    cases = 0;
    real   enabled_at = 0.0;           // seen by the monitors
    real   raised_at = 0.0;            // set by the stimulus
    string case_name = "power-up";

    test_counter dut (
        .tclk, .test, .rst_n, .div_clk, .div_en, .boost_en, .count, .done
    );

    oscillator tank (
        .enable(div_en), .stall, .frequency_hz, .start_ns, .div_clk
    );

    always #(TCLK_NS / 2) tclk = ~tclk;

    // CHECKS

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
    endtask

    always @(posedge div_en) enabled_at = $realtime;

    always @(posedge done) begin
        if (div_en !== 1'b1)
            fail("done rose with test or rst_n low");
        else if ($realtime - enabled_at < DONE_MIN_NS)
            fail($sformatf("done rose %0.3f ns after test", $realtime - enabled_at));
    end

    always @(negedge done)
        if (div_en === 1'b1) fail("done fell while test was held");

    // Waits for done, then checks the count and that both hold.
    task automatic check_count(input real expected);
        real  waited;
        logic [7:0] held;

        cases++;
        waited = DONE_MAX_NS - ($realtime - raised_at);
        if (waited > 0.0) begin
            fork
                wait (done === 1'b1);
                #(waited);
            join_any
            disable fork;
        end
        if (done !== 1'b1) begin
            fail("done did not rise");
            return;
        end

        $display("case %s: count %0d, expected %0.2f, done %0.1f ns after test",
                 case_name, count, expected, $realtime - raised_at);
        if ($isunknown(count))
            fail($sformatf("count %b", count));
        else if (expected == 0.0 ? count != 8'd0 : count > expected + 1.0 || count < expected - 1.0)
            fail($sformatf("count %0d, expected %0.2f", count, expected));

        held = count;
        fork
            @(count or done) fail("count or done changed while held");
            #(HOLD_NS);
        join_any
        disable fork;
        if (count !== held || done !== 1'b1) fail("count or done not held");
    endtask

    task automatic check_cleared();
        #1;
        if (div_en !== 1'b0 || boost_en !== 1'b0) fail("div_en or boost_en high in reset");
        if (done !== 1'b0 || count !== 8'd0) fail("done or count not cleared");
    endtask

    // STIMULUS

    // Raises test at a drawn point of the tclk cycle, with a drawn tank start-up.
    task automatic raise_test(input logic random_phase);
        if (random_phase) begin
            start_ns = 5.0 + $dist_uniform(seed, 0, 19999) / 1000.0;
            #($dist_uniform(seed, 0, 9999) / 1000.0);
        end else begin
            start_ns = 10.0;
            #3.0;
        end
        test = 1'b1;
        raised_at = $realtime;
    endtask

    task automatic drop_test();
        test = 1'b0;
        check_cleared();
        #30.0;
    endtask

    task automatic run_count(input real frequency, input logic random_phase);
        frequency_hz = frequency;
        raise_test(random_phase);
        check_count(frequency * WINDOW_NS * 1.0e-9 / 16.0);
        drop_test();
    endtask

    // CASES

    initial begin
        #20.0 rst_n = 1'b1;
        #20.0;

        foreach (frequencies[k]) begin
            case_name = $sformatf("%0.2f GHz", frequencies[k] / 1.0e9);
            run_count(frequencies[k], 1'b0);
        end

        foreach (frequencies[k]) begin
            for (int phase = 0; phase < PHASES; phase++) begin
                case_name = $sformatf("%0.2f GHz, phase %0d", frequencies[k] / 1.0e9, phase);
                run_count(frequencies[k], 1'b1);
            end
        end

        case_name = "no div_clk";
        frequency_hz = 2.44e9;
        stall = 1'b1;
        raise_test(1'b0);
        check_count(0.0);
        drop_test();
        stall = 1'b0;

        case_name = "div_clk stops mid-window";
        raise_test(1'b0);
        #(CUT_NS) stall = 1'b1;
        check_count(0.0);
        drop_test();
        stall = 1'b0;

        foreach (gaps[k]) begin
            case_name = $sformatf("test dropped for %0.1f ns", gaps[k]);
            raise_test(1'b0);
            #(CUT_NS) test = 1'b0;
            #(gaps[k]) test = 1'b1;
            raised_at = $realtime;
            check_count(30.5);
            drop_test();
        end

        case_name = "rst_n mid-count";
        raise_test(1'b0);
        #(CUT_NS) rst_n = 1'b0;
        check_cleared();
        #29.0 rst_n = 1'b1;
        raised_at = $realtime;
        check_count(30.5);
        drop_test();

        case_name = "back to back, first";
        raise_test(1'b1);
        check_count(30.5);
        test = 1'b0;
        check_cleared();
        #9.0 test = 1'b1;
        raised_at = $realtime;
        case_name = "back to back, second";
        check_count(30.5);
        drop_test();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1.0e6;
        $fatal(1, "counter bench did not finish within 1 ms");
    end

endmodule
