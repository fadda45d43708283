// Reset test of wake_seq: no output may be unknown in or after reset
`timescale 1ns / 1ps

module wake_seq_reset_tb;

    localparam int LEVELS = 4;
    localparam int COPIES = LEVELS * LEVELS * LEVELS;

    logic [3:0] level = 4'bzx10;

    logic rst_n = 1'bx;
    logic run_clock = 1'b0;
    logic clock = 1'b0;
    logic [COPIES-1:0] clk, pd_req, start_req;
    wire  [COPIES-1:0] pd, start, ready;
    int unknown = 0;
    int checks = 0;

    // one copy for each combination of clk, pd_req and start_req levels
    for (genvar i = 0; i < COPIES; i++) begin : copy
        assign clk[i] = run_clock ? clock : level[i % LEVELS];
        assign pd_req[i] = level[(i / LEVELS) % LEVELS];
        assign start_req[i] = level[i / (LEVELS * LEVELS)];

        wake_seq dut (
            .clk(clk[i]),
            .rst_n(rst_n),
            .pd_req(pd_req[i]),
            .start_req(start_req[i]),
            .pd(pd[i]),
            .start(start[i]),
            .ready(ready[i])
        );
    end

    task automatic count_unknown(input bit defined_only);
        for (int i = 0; i < COPIES; i++) begin
            if (defined_only && (^{pd_req[i], start_req[i]} === 1'bx))
                continue;
            checks += 3;
            if ($isunknown(pd[i]))    begin unknown++; $display("unknown pd in copy %0d", i); end
            if ($isunknown(start[i])) begin unknown++; $display("unknown start in copy %0d", i); end
            if ($isunknown(ready[i])) begin unknown++; $display("unknown ready in copy %0d", i); end
        end
    endtask

    always #4 clock = ~clock;

    initial begin
        // reset from power-up, every input held at 0, 1, x or z
        #3 rst_n = 1'b0;
        #2 count_unknown(1'b0);

        // clock running in reset
        run_clock = 1'b1;
        #40 count_unknown(1'b0);

        // released, with defined inputs
        #3 rst_n = 1'b1;
        #80 count_unknown(1'b1);

        // asserted again in operation, with the clock gated in copies with pd_req high
        #5 rst_n = 1'b0;
        #1 count_unknown(1'b0);

        // released again, with the clock running
        #3 rst_n = 1'b1;
        #40 count_unknown(1'b1);

        if (checks == 0) begin
            $display("reset test made no checks");
            $fatal(1);
        end
        $display("logic.reset_checks = %0d", checks);
        $display("logic.reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
