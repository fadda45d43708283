// Wake-up sequencing of the romtia front end, in the MAC's 125 MHz clock domain.
// start_req reaches start through one kit AND gate, so a burst start costs no clock
// latency. The gate's enable and pd are registers on the falling clock edge, so a start
// launched with pd_req completes its pulse first, and a request held or made during
// power-down moves no gain. ready rises four cycles after pd falls. In power-down a kit
// clock gate stops the clock of every register but pd.
`timescale 1ns / 1ps

module wake_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic pd_req,
    input  logic start_req,
    output logic pd,
    output logic start,
    output logic ready
);

    localparam int WAKE_CYCLES = 4;

    logic       awake_clk;
    logic       start_enable;
    logic [2:0] wake_count;

    // power-down
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            pd <= 1'b1;
        else
            pd <= pd_req;
    end

    // clock gate
    // The gate's latch takes ~pd while clk is low, so awake_clk carries a falling
    // edge only after a cycle with pd low. The registers below miss the edge at
    // which pd falls, where their rules change nothing: pd high has already
    // cleared them. The kit cell is kept by the flow, and clk reaches it and the
    // pd register with no buffer.
    sg13g2_lgcp_1 clock_gate (
        .GCLK(awake_clk),
        .CLK(clk),
        .GATE(~pd)
    );

    // start enable
    // The enable lifts only on a low sample of start_req taken once pd is already
    // low, so a start_req that is high at wake-up, or rose while powered down,
    // gives no start edge.
    always_ff @(negedge awake_clk or negedge rst_n) begin
        if (!rst_n)
            start_enable <= 1'b0;
        else if (pd_req)
            start_enable <= 1'b0;
        else if (!pd && !start_req)
            start_enable <= 1'b1;
    end

    // wake-up count
    always_ff @(negedge awake_clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_count <= '0;
            ready      <= 1'b0;
        end else if (pd_req || pd) begin
            wake_count <= '0;
            ready      <= 1'b0;
        end else if (wake_count != WAKE_CYCLES - 1) begin
            wake_count <= wake_count + 1'b1;
        end else begin
            ready <= 1'b1;
        end
    end

    // start gate
    // Sized kit cell, kept by the flow with unbuffered ports. start_req drives
    // the A input, nearest the output.
    sg13g2_and2_2 start_gate (
        .X(start),
        .A(start_req),
        .B(start_enable)
    );

endmodule
