// Oscillation test sequencer that counts div_clk edges over a tclk window.

`timescale 1ns/1ps

module test_counter #(
    parameter int WAIT_CYCLES    = 10,
    parameter int OPEN_CYCLES    = 20,
    parameter int TIMEOUT_CYCLES = 10
) (
    input  logic       tclk,
    input  logic       test,
    input  logic       rst_n,
    input  logic       div_clk,
    output logic       div_en,
    output logic       boost_en,
    output logic [7:0] count,
    output logic       done
);

    localparam int OPEN_AT  = WAIT_CYCLES - 1;
    localparam int CLOSE_AT = WAIT_CYCLES + OPEN_CYCLES - 1;
    localparam int GIVE_UP  = WAIT_CYCLES + OPEN_CYCLES + TIMEOUT_CYCLES - 1;

    logic       enable;

    logic [1:0] tclk_sync;
    logic       tclk_run;     // synchronised test, also the domain reset
    logic [5:0] cycle;
    logic       window;
    logic       closed_meta;
    logic       closed_sync;

    logic [1:0] div_sync;
    logic       div_run;      // stays low while div_clk is absent
    logic       window_meta;
    logic       window_sync;
    logic       window_seen;
    logic       closed;
    logic [7:0] edges;

    // TEST MODE ENABLES
    // enable is an always_comb, not an assign, so that it settles at time zero
    // after every flop process waits on it. With pins low from power-up an assign
    // could settle first, and a domain with no clock edge would stay unknown.
    always_comb enable = test & rst_n;

    assign div_en   = enable;
    assign boost_en = enable;

    // TCLK DOMAIN

    always_ff @(posedge tclk or negedge enable)
        if (!enable) tclk_sync <= 2'b00;
        else         tclk_sync <= {tclk_sync[0], 1'b1};

    assign tclk_run = tclk_sync[1];

    always_ff @(posedge tclk or negedge tclk_run)
        if (!tclk_run)  cycle <= '0;
        else if (!done) cycle <= cycle + 6'd1;

    always_ff @(posedge tclk or negedge tclk_run)
        if (!tclk_run)                 window <= 1'b0;
        else if (cycle == OPEN_AT)     window <= 1'b1;
        else if (cycle == CLOSE_AT)    window <= 1'b0;

    always_ff @(posedge tclk or negedge tclk_run)
        if (!tclk_run) {closed_sync, closed_meta} <= 2'b00;
        else           {closed_sync, closed_meta} <= {closed_meta, closed};

    // Edges reach count without synchronisers. They have been still for at
    // least two tclk cycles when captured, so the flow must not time them.
    always_ff @(posedge tclk or negedge tclk_run)
        if (!tclk_run) begin
            count <= '0;
            done  <= 1'b0;
        end else if (!done) begin
            if (closed_sync) begin
                count <= edges;
                done  <= 1'b1;
            end else if (cycle == GIVE_UP) begin
                done  <= 1'b1;
            end
        end

    // DIV_CLK DOMAIN

    always_ff @(posedge div_clk or negedge enable)
        if (!enable) div_sync <= 2'b00;
        else         div_sync <= {div_sync[0], 1'b1};

    assign div_run = div_sync[1];

    always_ff @(posedge div_clk or negedge div_run)
        if (!div_run) {window_sync, window_meta} <= 2'b00;
        else          {window_sync, window_meta} <= {window_meta, window};

    always_ff @(posedge div_clk or negedge div_run)
        if (!div_run) begin
            edges       <= '0;
            window_seen <= 1'b0;
            closed      <= 1'b0;
        end else if (!closed) begin
            if (window_sync) begin
                edges       <= edges + 8'd1;
                window_seen <= 1'b1;
            end else if (window_seen) begin
                closed      <= 1'b1;
            end
        end

endmodule
