// Reset test of the logic: reset asserted at 1 ns with every input unknown, then a
// fixed-seed random stream with one blanking interval from the moment reset is
// released; every output bit must be known at every falling clock edge.

`timescale 1ns/1ps

module logic_reset;

    logic       clk = 1'b0, rst_n = 1'b1, blank = 1'bx;
    logic [5:0] up = 'x, down = 'x;
    logic [2:0] flash = 'x;
    wire  [7:0] dout;
    wire        valid, cal_fault, s1_a, s1_b, s1_c, s1_hold, s2_a, s2_b, s2_c, s2_hold;

    adc_logic dut (
        .clk, .rst_n, .blank, .comp_up(up), .comp_down(down), .flash,
        .dout, .valid, .cal_fault, .s1_a, .s1_b, .s1_c, .s1_hold, .s2_a, .s2_b, .s2_c, .s2_hold
    );

    always #4 clk = ~clk;

    integer unknown = 0, checked = 0, seed = 7, cycle;
    wire [17:0] outputs = {dout, valid, cal_fault, s1_a, s1_b, s1_c, s1_hold, s2_a, s2_b, s2_c, s2_hold};

    always @(negedge clk) begin
        checked = checked + 1;
        if ($isunknown(outputs)) begin
            unknown = unknown + 1;
            $display("unknown output %b at %0t ns", outputs, $time);
        end
    end

    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
            if (cycle > 0) @(posedge clk);
            #1;
            blank = cycle >= 10 && cycle < 16;
            up    = $random(seed);
            down  = $random(seed) & ~up;
            flash = $random(seed);
        end
        $display("checked_samples = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
