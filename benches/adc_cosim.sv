// Converter bench shell around the logic: one input vector and one output vector
// for d_cosim, and a trace of every output word for the bench's post script.

`timescale 1ns/1ps

module adc_cosim (
    input  wire       clk, rst_n, blank,
    input  wire       c1u, c1d, c2u, c2d, c3u, c3d, c4u, c4d, c5u, c5d, c6u, c6d,
    input  wire       f1, f2, f3,
    output wire [7:0] dout,
    output wire       valid, cal_fault,
    output wire       s1_a, s1_b, s1_c, s1_hold, s2_a, s2_b, s2_c, s2_hold
);

    adc_logic logic_i (
        .clk, .rst_n, .blank,
        .comp_up({c6u, c5u, c4u, c3u, c2u, c1u}),
        .comp_down({c6d, c5d, c4d, c3d, c2d, c1d}),
        .flash({f3, f2, f1}),
        .dout, .valid, .cal_fault,
        .s1_a, .s1_b, .s1_c, .s1_hold, .s2_a, .s2_b, .s2_c, .s2_hold
    );

    // words are read at mid-cycle, half a period after the edge that set them
    integer trace;
    initial trace = $fopen("codes.txt", "w");

    always @(negedge clk) begin
        $fwrite(trace, "word %0.4f %0d %0d %0d\n", $realtime, dout, valid, cal_fault);
        $fflush(trace);
    end

    always @(logic_i.cal2 or logic_i.cal1) begin
        $fwrite(trace, "cal %0.4f %0d %0d %0d %0d\n", $realtime,
                $signed(logic_i.cal2.offset), $signed(logic_i.cal2.inner),
                $signed(logic_i.cal1.offset), $signed(logic_i.cal1.inner));
        $fflush(trace);
    end

    // aligned digits of stages 1..6, the flash count and the sample's tag, every cycle
    always @(posedge clk) if (rst_n) begin
        $fwrite(trace, "digits %0.4f %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime,
                logic_i.d1, logic_i.d2, logic_i.d3, logic_i.d4, logic_i.d5, logic_i.d6,
                2'(logic_i.flash_q[0]) + 2'(logic_i.flash_q[1]) + 2'(logic_i.flash_q[2]), logic_i.tag_now);
        $fflush(trace);
    end

    // measured point sets a, b, c as each is judged: stage 2's back-end words, then
    // stage 1's points through the new stage-2 set (load states SLOPE2 and SLOPE1)
    always @(posedge clk) begin
        if (logic_i.load == 3'd2)
            $fwrite(trace, "points 2 %0.4f %0d %0d %0d\n", $realtime,
                    $signed(logic_i.mea2[0]), $signed(logic_i.mea2[1]), $signed(logic_i.mea2[2]));
        if (logic_i.load == 3'd5)
            $fwrite(trace, "points 1 %0.4f %0d %0d %0d\n", $realtime,
                    $signed(logic_i.point[0]), $signed(logic_i.point[1]), $signed(logic_i.point[2]));
        $fflush(trace);
    end

endmodule
