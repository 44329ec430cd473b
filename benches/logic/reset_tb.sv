// Reset test of test_counter: unknown outputs after reset, and the first count after power-up.

`timescale 1ns/1ps

module reset_tb;

    localparam int  UNITS       = 3;
    localparam real TCLK_NS     = 10.0;
    localparam real EXPECTED    = 30.5;    // 2.44 GHz x 200 ns / 16
    localparam real DONE_MAX_NS = 450.0;

    // POWER-UP LEVELS
    // Unit 0 has test and rst_n low, unit 1 test high, unit 2 rst_n high.
    // No pin of any unit moves before the first check.
    logic [UNITS-1:0] test  = 3'b010;
    logic [UNITS-1:0] rst_n = 3'b100;
    logic             tclk  = 1'b0;
    logic             tclk_on = 1'b0;

    logic [UNITS-1:0] div_clk;
    logic [UNITS-1:0] div_en;
    logic [UNITS-1:0] boost_en;
    logic [7:0]       count [UNITS];
    logic [UNITS-1:0] done;

    int  unknown = 0;
    int  failures = 0;
    int  checks = 0;

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        localparam real START_NS = 10.0 + 2.1 * unit;

        test_counter dut (
            .tclk, .test(test[unit]), .rst_n(rst_n[unit]), .div_clk(div_clk[unit]),
            .div_en(div_en[unit]), .boost_en(boost_en[unit]), .count(count[unit]),
            .done(done[unit])
        );

        oscillator tank (
            .enable(div_en[unit]), .stall(1'b0), .frequency_hz(2.44e9),
            .start_ns(START_NS), .div_clk(div_clk[unit])
        );
    end

    always begin
        wait (tclk_on);
        #(TCLK_NS / 2);
        if (tclk_on) tclk = ~tclk;
    end

    // CHECKS

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Counts unknown output bits of every unit, then checks the reset levels.
    task automatic check_reset(input string when);
        int bits;

        checks++;
        for (int unit = 0; unit < UNITS; unit++) begin
            bits = $countbits({div_en[unit], boost_en[unit], count[unit], done[unit]}, 1'bx, 1'bz);
            unknown += bits;
            $display("check %s, unit %0d: div_en %b, boost_en %b, count %b, done %b, unknown bits %0d",
                     when, unit, div_en[unit], boost_en[unit], count[unit], done[unit], bits);
            if (bits == 0 && {div_en[unit], boost_en[unit], count[unit], done[unit]} !== 11'd0)
                fail($sformatf("unit %0d not at its reset levels %s", unit, when));
        end
    endtask

    // Waits for done on every unit and checks each count.
    task automatic check_counts(input string when);
        fork
            wait (&done === 1'b1);
            #(DONE_MAX_NS);
        join_any
        disable fork;

        for (int unit = 0; unit < UNITS; unit++) begin
            $display("count %s, unit %0d: %b, done %b", when, unit, count[unit], done[unit]);
            if ($countbits({div_en[unit], boost_en[unit], count[unit], done[unit]}, 1'bx, 1'bz) != 0)
                fail($sformatf("unit %0d has unknown outputs %s", unit, when));
            else if (done[unit] !== 1'b1)
                fail($sformatf("unit %0d gave no done %s", unit, when));
            else if (count[unit] > EXPECTED + 1.0 || count[unit] < EXPECTED - 1.0)
                fail($sformatf("unit %0d read %0d %s", unit, count[unit], when));
        end
    endtask

    // SEQUENCE

    initial begin
        #50.0 check_reset("at power-up");

        #50.0 tclk_on = 1'b1;
        #50.0 rst_n = '1;
        #12.0 test = '1;
        check_counts("first after power-up");

        // Reset in the middle of a count, with tclk stopped and div_clk running.
        test = '0;
        #30.0 test = '1;
        #200.0 tclk_on = 1'b0;
        rst_n = '0;
        #1.0 check_reset("in a count with tclk stopped");

        #50.0 rst_n = '1;
        #20.0 tclk_on = 1'b1;
        check_counts("after the reset");

        $display("checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1.0e5;
        $fatal(1, "reset test did not finish within 100 us");
    end

endmodule
