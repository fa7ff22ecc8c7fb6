module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  fdc_a,
    input  logic [4:0]  fdc_b,
    output logic [12:0] dout,
    output logic        dout_valid
);

    localparam int WIDTH = 13;
    localparam int LOW = 7;
    localparam int HIGH = WIDTH - LOW;
    localparam logic [4:0] LAST_PHASE = 5'd24;

    function automatic logic [2:0] popcount(input logic [4:0] bits);
        popcount = {2'b00, bits[0]} + {2'b00, bits[1]} + {2'b00, bits[2]} + {2'b00, bits[3]} + {2'b00, bits[4]};
    endfunction

    logic [4:0] bits_a, bits_b;
    logic [2:0] count_a, count_b;
    logic [3:0] difference;
    logic       difference_sign;

    logic [LOW-1:0]  first_low, second_low, second_low_late;
    logic [HIGH-1:0] first_high, second_high;
    logic            first_carry, second_carry;
    logic [LOW:0]    first_sum, second_sum;

    logic [4:0]       phase;
    logic             strobe;
    logic [WIDTH-1:0] sample, sample_last, comb, comb_last;

    // input register, popcount, difference
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits_a <= '0;
            bits_b <= '0;
            count_a <= '0;
            count_b <= '0;
            difference <= '0;
        end else begin
            bits_a <= fdc_a;
            bits_b <= fdc_b;
            count_a <= popcount(bits_a);
            count_b <= popcount(bits_b);
            difference <= {1'b0, count_a} - {1'b0, count_b};
        end
    end

    // integrators
    // the high halves run one clock behind the low halves and take the registered carry, so no
    // adder spans more than seven bits. the second integrator adds the first one's halves as they
    // stand, which keeps the same skew, and its low half is delayed once to rebuild the word.
    assign first_sum = {1'b0, first_low} + {1'b0, {(LOW - 4){difference[3]}}, difference};
    assign second_sum = {1'b0, second_low} + {1'b0, first_low};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            difference_sign <= 1'b0;
            first_low <= '0;
            first_carry <= 1'b0;
            first_high <= '0;
            second_low <= '0;
            second_carry <= 1'b0;
            second_high <= '0;
            second_low_late <= '0;
        end else begin
            difference_sign <= difference[3];
            first_low <= first_sum[LOW-1:0];
            first_carry <= first_sum[LOW];
            first_high <= first_high + {HIGH{difference_sign}} + {{(HIGH - 1){1'b0}}, first_carry};
            second_low <= second_sum[LOW-1:0];
            second_carry <= second_sum[LOW];
            second_high <= second_high + first_high + {{(HIGH - 1){1'b0}}, second_carry};
            second_low_late <= second_low;
        end
    end

    // output rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            strobe <= 1'b0;
        end else begin
            phase <= (phase == LAST_PHASE) ? '0 : phase + 5'd1;
            strobe <= (phase == LAST_PHASE - 5'd1);
        end
    end

    // combs
    // sample, sample_last, comb and comb_last change only under strobe, so the two subtractions
    // are 25-cycle multicycle paths.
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
            if (strobe) begin
                sample <= {second_high, second_low_late};
                sample_last <= sample;
                comb <= sample - sample_last;
                comb_last <= comb;
                dout <= comb - comb_last;
            end
        end
    end

endmodule
