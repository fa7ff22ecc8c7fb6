module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  fdc_a,
    input  logic [4:0]  fdc_b,
    output logic [12:0] dout,
    output logic        dout_valid
);

    localparam int WIDTH = 13;
    localparam int LOW = 5;
    localparam int MIDDLE = 4;
    localparam int HIGH = WIDTH - LOW - MIDDLE;
    localparam logic [4:0] LAST_PHASE = 5'd24;

    function automatic logic [2:0] popcount(input logic [4:0] bits);
        popcount = {2'b00, bits[0]} + {2'b00, bits[1]} + {2'b00, bits[2]} + {2'b00, bits[3]} + {2'b00, bits[4]};
    endfunction

    logic [4:0] fall_a, fall_b, bits_a, bits_b, last_a, last_b;
    logic [2:0] count_a, count_b;
    logic [3:0] difference;
    logic       difference_sign, difference_sign_late;

    logic [LOW-1:0]    first_low, second_low, second_low_late, second_low_later;
    logic [MIDDLE-1:0] first_middle, second_middle, second_middle_late;
    logic [HIGH-1:0]   first_high, second_high;
    logic              first_low_carry, first_middle_carry, second_low_carry, second_middle_carry;
    logic [LOW:0]      first_low_sum, second_low_sum;
    logic [MIDDLE:0]   first_middle_sum, second_middle_sum;

    logic [4:0]       phase;
    logic             strobe, capture;
    logic [WIDTH-1:0] sample, sample_last, comb, comb_last;

    // input capture
    // each fdc bit is a ring tap as sampled at the clock edge before. the bits change 0.25 to 1.2 ns
    // after the rising edge, about when this block's own clock tree delivers it, so they are
    // captured on the falling edge and passed to the rising edge with no logic between.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_a <= '0;
            fall_b <= '0;
        end else begin
            fall_a <= fdc_a;
            fall_b <= fdc_b;
        end
    end

    // input register, edges, popcount, difference
    // a tap that differs between two successive reads made one edge in the clock between them. the
    // first clock out of reset compares with zeros, which adds a constant to the first integrator that
    // the combs remove by the third word.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits_a <= '0;
            bits_b <= '0;
            last_a <= '0;
            last_b <= '0;
            count_a <= '0;
            count_b <= '0;
            difference <= '0;
        end else begin
            bits_a <= fall_a;
            bits_b <= fall_b;
            last_a <= bits_a;
            last_b <= bits_b;
            count_a <= popcount(bits_a ^ last_a);
            count_b <= popcount(bits_b ^ last_b);
            difference <= {1'b0, count_a} - {1'b0, count_b};
        end
    end

    // integrators
    // each integrator is cut into low, middle and high parts with registered carries between them,
    // so no adder spans more than five bits. every part runs one clock behind the part below it and
    // gets the sign of the difference delayed to match. the second integrator adds the first one's
    // parts as they stand, which keeps the same skew, and its lower parts are delayed to rebuild the word.
    assign first_low_sum = {1'b0, first_low} + {1'b0, {(LOW - 4){difference[3]}}, difference};
    assign first_middle_sum = {1'b0, first_middle} + {1'b0, {MIDDLE{difference_sign}}} + {{MIDDLE{1'b0}}, first_low_carry};
    assign second_low_sum = {1'b0, second_low} + {1'b0, first_low};
    assign second_middle_sum = {1'b0, second_middle} + {1'b0, first_middle} + {{MIDDLE{1'b0}}, second_low_carry};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            difference_sign <= 1'b0;
            difference_sign_late <= 1'b0;
            first_low <= '0;
            first_low_carry <= 1'b0;
            first_middle <= '0;
            first_middle_carry <= 1'b0;
            first_high <= '0;
            second_low <= '0;
            second_low_carry <= 1'b0;
            second_middle <= '0;
            second_middle_carry <= 1'b0;
            second_high <= '0;
            second_low_late <= '0;
            second_low_later <= '0;
            second_middle_late <= '0;
        end else begin
            difference_sign <= difference[3];
            difference_sign_late <= difference_sign;
            first_low <= first_low_sum[LOW-1:0];
            first_low_carry <= first_low_sum[LOW];
            first_middle <= first_middle_sum[MIDDLE-1:0];
            first_middle_carry <= first_middle_sum[MIDDLE];
            first_high <= first_high + {HIGH{difference_sign_late}} + {{(HIGH - 1){1'b0}}, first_middle_carry};
            second_low <= second_low_sum[LOW-1:0];
            second_low_carry <= second_low_sum[LOW];
            second_middle <= second_middle_sum[MIDDLE-1:0];
            second_middle_carry <= second_middle_sum[MIDDLE];
            second_high <= second_high + first_high + {{(HIGH - 1){1'b0}}, second_middle_carry};
            second_low_late <= second_low;
            second_low_later <= second_low_late;
            second_middle_late <= second_middle;
        end
    end

    // output rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            strobe <= 1'b0;
            capture <= 1'b0;
        end else begin
            phase <= (phase == LAST_PHASE) ? '0 : phase + 5'd1;
            strobe <= (phase == LAST_PHASE - 5'd1);
            capture <= strobe;
        end
    end

    // combs
    // the high part of the word is complete one clock after strobe, so sample loads under capture
    // and is read 24 clocks later. sample_last, comb, comb_last and dout change only under strobe,
    // so the two subtractions are multicycle paths.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample <= '0;
            sample_last <= '0;
            comb <= '0;
            comb_last <= '0;
            dout <= '0;
            dout_valid <= 1'b0;
        end else begin
            dout_valid <= strobe;
            if (capture) sample <= {second_high, second_middle_late, second_low_later};
            if (strobe) begin
                sample_last <= sample;
                comb <= sample - sample_last;
                comb_last <= comb;
                dout <= comb - comb_last;
            end
        end
    end

endmodule
