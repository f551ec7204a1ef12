// Digital back end of the Incaline pipeline: digit capture, alignment, radix-2
// addition and the linear-approximation correction of stages 1 and 2.
// Odd stages and the flash are captured on the rising edge that ends their amplify
// phase, even stages on the falling edge. A rising BLANK starts one calibration
// sequence that steers stage 2 and then stage 1 to points a, b and c; the measured
// sets replace the correction parameters once they pass a range check.

`timescale 1ns/1ps

module adc_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       blank,
    input  logic [5:0] comp_up,      // upper comparator digit of stages 1..6 (bit 0 is stage 1)
    input  logic [5:0] comp_down,    // lower comparator digit of stages 1..6
    input  logic [2:0] flash,        // thermometer code, bit 0 for the -Vref/2 comparator
    output logic [7:0] dout,
    output logic       valid,
    output logic       cal_fault,
    output logic       s1_a, s1_b, s1_c, s1_hold,
    output logic       s2_a, s2_b, s2_c, s2_hold
);

    // Values are in eighths of an output LSB. b0 is the ideal inner half-span of a
    // stage, seen at its output: 16 LSB for stage 2 and 32 LSB for stage 1.
    localparam int FRAC   = 3;
    localparam int B0_S2  = 16 << FRAC;
    localparam int B0_S1  = 32 << FRAC;
    localparam int GONE   = 4096;        // unity gain in the slope format
    localparam int GSHIFT = 12;
    localparam int LATENCY_FILL = 7;

    // back-end weights in eighths of an LSB, 128 / 1.93^k rounded
    localparam int W3 = 128;
    localparam int W4 = 66;
    localparam int W5 = 34;
    localparam int W6 = 18;
    localparam int WF = 9;
    localparam int FLASH_MID = 14;       // 1.5 WF, the flash's mid-scale

    typedef enum logic [2:0] {
        PIXEL = 3'd0, S2A = 3'd1, S2B = 3'd2, S2C = 3'd3,
        S1A = 3'd4, S1B = 3'd5, S1C = 3'd6, DISCARD = 3'd7
    } tag_t;

    typedef struct packed {
        logic signed [15:0] offset;
        logic signed [15:0] inner;       // b'
        logic        [14:0] slope_inner; // 1 + L(b')
        logic        [14:0] slope_outer; // 1 + L(a' - b')
    } cal_t;

    `include "slope_rom.svh"

    function automatic logic signed [1:0] digit(input logic up, input logic down);
        return (up && !down) ? 2'sd1 : (down && !up) ? -2'sd1 : 2'sd0;
    endfunction

    // Stage input estimate from its digit and the back end's estimate of its output
    function automatic logic signed [15:0] correct(input logic signed [1:0] d,
                                                   input logic signed [15:0] back,
                                                   input cal_t cal, input int b0);
        logic signed [16:0] y;
        logic        [15:0] m;
        logic        [31:0] v;
        y = back - cal.offset;
        m = y[16] ? 16'(-y) : 16'(y);
        if ($signed({1'b0, m}) <= cal.inner)
            v = (32'(m) * cal.slope_inner + (GONE / 2)) >> GSHIFT;
        else
            v = 32'(b0) + ((32'(m - 16'(cal.inner)) * cal.slope_outer + (GONE / 2)) >> GSHIFT);
        return 16'(2 * b0 * d) + (y[16] ? -$signed(16'(v)) : $signed(16'(v)));
    endfunction

    // Reset values: offset 0 and both segments at the nominal stage gain of 1.93
    function automatic cal_t nominal(input int b0);
        logic [14:0] slope;
        slope = 15'((GONE * 200 + 96) / 193);
        return {16'sd0, 16'((b0 * 193 + 100) / 200), slope, slope};
    endfunction

    // Capture
    logic [1:0] even_s2, even_s4, even_s6;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {even_s2, even_s4, even_s6} <= '0;
        else begin
            even_s2 <= {comp_up[1], comp_down[1]};
            even_s4 <= {comp_up[3], comp_down[3]};
            even_s6 <= {comp_up[5], comp_down[5]};
        end

    // Alignment: after a rising edge every line below holds sample n - 4
    logic [1:0] d1_pipe [4];
    logic [1:0] d2_pipe [3];
    logic [1:0] d3_pipe [3];
    logic [1:0] d4_pipe [2];
    logic [1:0] d5_pipe [2];
    logic [1:0] d6_q;
    logic [2:0] flash_q;
    tag_t       tag_pipe [5];
    tag_t       tag_new;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 4; i++) d1_pipe[i] <= '0;
            for (int i = 0; i < 3; i++) begin d2_pipe[i] <= '0; d3_pipe[i] <= '0; end
            for (int i = 0; i < 2; i++) begin d4_pipe[i] <= '0; d5_pipe[i] <= '0; end
            d6_q <= '0;
            flash_q <= '0;
        end else begin
            d1_pipe[0] <= {comp_up[0], comp_down[0]};
            d2_pipe[0] <= even_s2;
            d3_pipe[0] <= {comp_up[2], comp_down[2]};
            d4_pipe[0] <= even_s4;
            d5_pipe[0] <= {comp_up[4], comp_down[4]};
            d6_q <= even_s6;
            flash_q <= flash;
            for (int i = 1; i < 4; i++) d1_pipe[i] <= d1_pipe[i-1];
            for (int i = 1; i < 3; i++) begin d2_pipe[i] <= d2_pipe[i-1]; d3_pipe[i] <= d3_pipe[i-1]; end
            d4_pipe[1] <= d4_pipe[0];
            d5_pipe[1] <= d5_pipe[0];
        end

    logic signed [1:0] d1, d2, d3, d4, d5, d6;
    assign d1 = digit(d1_pipe[3][1], d1_pipe[3][0]);
    assign d2 = digit(d2_pipe[2][1], d2_pipe[2][0]);
    assign d3 = digit(d3_pipe[2][1], d3_pipe[2][0]);
    assign d4 = digit(d4_pipe[1][1], d4_pipe[1][0]);
    assign d5 = digit(d5_pipe[1][1], d5_pipe[1][0]);
    assign d6 = digit(d6_q[1], d6_q[0]);

    // Estimate of stage 2's output from stages 3..6 and the flash
    // Each later digit is weighted by 1/1.93, the nominal stage gain, rather than
    // by 1/2. The gains of stages 3 to 6 are not calibrated, and radix-2 weights
    // would leave their whole gain error in the code.
    logic signed [15:0] back_s2;
    assign back_s2 = 16'(W3) * d3 + 16'(W4) * d4 + 16'(W5) * d5 + 16'(W6) * d6
                   + 16'(WF) * $signed({14'd0, 2'(flash_q[0]) + 2'(flash_q[1]) + 2'(flash_q[2])})
                   - 16'(FLASH_MID);

    // Calibration sequence controller
    logic       blank_q, busy;
    logic [2:0] step;
    logic       abort, finish, start;
    assign start  = !busy && blank && !blank_q;
    assign abort  = busy && !blank && step != 3'd5;
    assign finish = busy && step == 3'd5;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            blank_q <= 1'b0;
            busy <= 1'b0;
            step <= '0;
            {s1_a, s1_b, s1_c, s1_hold} <= '0;
        end else begin
            blank_q <= blank;
            if (start) begin
                busy <= 1'b1;
                step <= '0;
            end else if (abort || finish)
                busy <= 1'b0;
            else if (busy)
                step <= step + 3'd1;

            s1_a    <= busy && !abort && step == 3'd2;
            s1_b    <= busy && !abort && step == 3'd3;
            s1_c    <= busy && !abort && step == 3'd4;
            s1_hold <= busy && !abort && step >= 3'd2 && step <= 3'd4;
        end

    // Stage 2 samples in the second half of a cycle and amplifies in the first half
    // of the next, so its lines change on falling edges: steering from mid-cycle n to
    // mid-cycle n + 1, hold from mid-cycle 0 to mid-cycle 3 of the sequence.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {s2_a, s2_b, s2_c, s2_hold} <= '0;
        else begin
            s2_a    <= busy && step == 3'd0;
            s2_b    <= busy && step == 3'd1;
            s2_c    <= busy && step == 3'd2;
            s2_hold <= busy && step <= 3'd2;
        end

    always_comb begin
        tag_new = PIXEL;
        if (start) tag_new = S2A;
        else if (busy && !abort)
            case (step)
                3'd0: tag_new = S2B;
                3'd1: tag_new = S2C;
                3'd2: tag_new = S1A;
                3'd3: tag_new = S1B;
                3'd4: tag_new = S1C;
                default: tag_new = PIXEL;
            endcase
    end

    // A sequence cut short by BLANK loses the points of the set it left incomplete
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) for (int i = 0; i < 5; i++) tag_pipe[i] <= PIXEL;
        else begin
            tag_pipe[0] <= tag_new;
            for (int i = 1; i < 5; i++) begin
                tag_pipe[i] <= tag_pipe[i-1];
                if (abort && (tag_pipe[i-1] >= S1A && tag_pipe[i-1] <= S1C
                              || step < 3'd2 && tag_pipe[i-1] >= S2A && tag_pipe[i-1] <= S2C))
                    tag_pipe[i] <= DISCARD;
            end
        end

    tag_t tag_now;
    assign tag_now = tag_pipe[4];

    // Correction parameters
    cal_t cal2, cal1;
    logic signed [15:0] est_s2;
    assign est_s2 = correct(d2, back_s2, cal2, B0_S2);

    // MEA2: points of stage 2, then the new set after a range check
    logic signed [15:0] mea2 [3];
    logic        [2:0]  have2;
    logic signed [15:0] mea1_back [3];
    logic signed [1:0]  mea1_digit [3];
    logic        [2:0]  have1;
    logic               cal2_settled;

    typedef enum logic [2:0] {IDLE, SET2, SLOPE2, MAP1, SET1, SLOPE1} load_t;
    load_t              load;
    logic        [1:0]  map_index;
    logic signed [15:0] point [3];
    logic signed [15:0] new_offset, new_inner, new_outer;
    logic               fault2, bad2, bad1;

    function automatic logic [7:0] lut_index(input logic signed [15:0] k, input int b0);
        logic signed [31:0] scaled;
        scaled = (32'(k) * 256) / b0 - 128;   // b0 is a power of two
        return 8'(scaled);
    endfunction

    function automatic logic in_lut(input logic signed [15:0] k, input int b0);
        return k >= 16'(b0 / 2) && k < 16'(3 * b0 / 2);
    endfunction

    // a set is dropped when b' leaves 0.85 to 1.15 of nominal or a' is not above b'
    function automatic logic out_of_range(input logic signed [15:0] inner, input logic signed [15:0] outer,
                                          input int b0);
        return inner < 16'((b0 * 85 + 99) / 100) || inner > 16'(b0 * 115 / 100)
               || outer <= inner || !in_lut(outer - inner, b0);
    endfunction

    assign bad2 = out_of_range(new_inner, new_outer, B0_S2);
    assign bad1 = out_of_range(new_inner, new_outer, B0_S1);

    logic signed [15:0] mapped;
    assign mapped = correct(mea1_digit[map_index], mea1_back[map_index], cal2, B0_S2);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal2 <= nominal(B0_S2);
            cal1 <= nominal(B0_S1);
            have2 <= '0;
            have1 <= '0;
            cal2_settled <= 1'b0;
            load <= IDLE;
            map_index <= '0;
            cal_fault <= 1'b0;
            fault2 <= 1'b0;
            for (int i = 0; i < 3; i++) begin
                mea2[i] <= '0; mea1_back[i] <= '0; mea1_digit[i] <= '0; point[i] <= '0;
            end
            {new_offset, new_inner, new_outer} <= '0;
        end else begin
            if (start) begin
                have2 <= '0;
                have1 <= '0;
                cal2_settled <= 1'b0;
            end

            // measurement
            case (tag_now)
                S2A: begin mea2[0] <= back_s2; have2[0] <= 1'b1; end
                S2B: begin mea2[1] <= back_s2; have2[1] <= 1'b1; end
                S2C: begin mea2[2] <= back_s2; have2[2] <= 1'b1; end
                S1A: begin mea1_back[0] <= back_s2; mea1_digit[0] <= d2; have1[0] <= 1'b1; end
                S1B: begin mea1_back[1] <= back_s2; mea1_digit[1] <= d2; have1[1] <= 1'b1; end
                S1C: begin mea1_back[2] <= back_s2; mea1_digit[2] <= d2; have1[2] <= 1'b1; end
                default: ;
            endcase

            // loading
            case (load)
                IDLE:
                    if (have2 == 3'b111) begin
                        have2 <= '0;
                        new_offset <= (mea2[1] + mea2[2]) >>> 1;
                        new_inner  <= (mea2[1] - mea2[2]) >>> 1;
                        new_outer  <= mea2[0] - ((mea2[1] + mea2[2]) >>> 1);
                        load <= SET2;
                    end else if (have1 == 3'b111 && cal2_settled) begin
                        have1 <= '0;
                        map_index <= 2'd0;
                        load <= MAP1;
                    end
                SET2:
                    load <= SLOPE2;
                SLOPE2: begin
                    fault2 <= bad2;
                    if (bad2) cal_fault <= 1'b1;
                    if (!bad2)
                        cal2 <= {new_offset, new_inner, slope_lut(lut_index(new_inner, B0_S2)),
                                 slope_lut(lut_index(new_outer - new_inner, B0_S2))};
                    cal2_settled <= 1'b1;
                    load <= IDLE;
                end
                MAP1: begin
                    // points of stage 1 seen through the stage-2 set now in place
                    point[map_index] <= mapped;
                    if (map_index == 2'd2) load <= SET1;
                    else map_index <= map_index + 2'd1;
                end
                SET1: begin
                    new_offset <= (point[1] + point[2]) >>> 1;
                    new_inner  <= (point[1] - point[2]) >>> 1;
                    new_outer  <= point[0] - ((point[1] + point[2]) >>> 1);
                    load <= SLOPE1;
                end
                SLOPE1: begin
                    if (!bad1)
                        cal1 <= {new_offset, new_inner, slope_lut(lut_index(new_inner, B0_S1)),
                                 slope_lut(lut_index(new_outer - new_inner, B0_S1))};
                    cal_fault <= bad1 || fault2;
                    cal2_settled <= 1'b0;
                    load <= IDLE;
                end
                default: load <= IDLE;
            endcase
        end

    // Stage 1 correction and output
    logic signed [1:0]  d1_q;
    logic signed [15:0] est_s2_q;
    tag_t               tag_q;
    logic [3:0]         fill;
    logic signed [15:0] est_s1;
    logic signed [16:0] code;
    assign est_s1 = correct(d1_q, est_s2_q, cal1, B0_S1);
    assign code   = (17'(est_s1) + 17'sd1024) >>> FRAC;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            d1_q <= '0;
            est_s2_q <= '0;
            tag_q <= PIXEL;
            fill <= '0;
            dout <= '0;
            valid <= 1'b0;
        end else begin
            d1_q <= d1;
            est_s2_q <= est_s2;
            tag_q <= tag_now;
            if (fill != 4'(LATENCY_FILL)) fill <= fill + 4'd1;
            dout  <= code < 0 ? 8'd0 : code > 255 ? 8'd255 : 8'(code);
            valid <= tag_q == PIXEL && fill == 4'(LATENCY_FILL);
        end

endmodule
