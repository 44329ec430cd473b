// Behavioural test-mode tank and divide-by-16 divider for the logic benches.

`timescale 1ns/1ps

module oscillator (
    input  logic enable,        // div_en and boost_en
    input  logic stall,         // stops the tank while enable is high
    input  real  frequency_hz,
    input  real  start_ns,      // start-up delay after enable rises
    output logic div_clk
);

    logic       tank = 1'b0;
    logic [3:0] stages = '0;

    // TANK
    // Edges are placed from the start time rather than one delay after another,
    // so the 1 ps rounding of each delay does not build up over a window.
    initial forever begin
        tank = 1'b0;
        wait (enable === 1'b1 && stall !== 1'b1);
        fork
            begin : ring
                real first;
                real half;
                int  edge_index;

                half = 0.5e9 / frequency_hz;
                first = $realtime + start_ns;
                edge_index = 0;
                #(start_ns);
                forever begin
                    tank = ~tank;
                    edge_index++;
                    #(first + edge_index * half - $realtime);
                end
            end
            wait (enable !== 1'b1 || stall === 1'b1);
        join_any
        disable fork;
    end

    // DIVIDER
    // The divider is powered down and cleared while enable is low.
    always_ff @(posedge tank or negedge enable)
        if (!enable) stages <= '0;
        else         stages <= stages + 4'd1;

    assign div_clk = enable & stages[3];

endmodule
