module propel_cal (
    input  logic             clk8,
    input  logic             reset_n,
    input  logic             start,
    input  logic             band_up,
    input  logic             band_down,
    input  logic [8:0]       q,
    input  logic             ovf,
    input  logic             reflost,
    output logic             done,
    output logic [1:0]       band,
    output logic [3:0][3:0]  trim,
    output logic [3:0]       ring,
    output logic             cnt_en,
    output logic             cnt_rst,
    output logic             cal_fail,
    output logic [3:0]       sect_fail,
    output logic [3:0][8:0]  count,
    output logic [10:0]      target_sum
);

    localparam logic [3:0]  MidCode    = 4'd8;
    localparam logic [3:0]  LastTick   = 4'd9;
    localparam logic [11:0] BandTarget = 12'd512;
    localparam logic [11:0] FailLimit  = 12'd8;
    localparam logic [8:0]  HalfScale  = 9'd256;

    typedef enum logic [1:0] {Idle, Bands, Trims} phase_t;
    typedef enum logic [1:0] {Search, AtZero, AtNext} trim_step_t;

    // state
    phase_t          phase, phase_d;
    trim_step_t      step, step_d;
    logic [3:0]      tick, tick_d;
    logic [1:0]      section, section_d;
    logic [1:0]      band_d;
    logic [3:0][3:0] trim_d;
    logic [1:0]      bit_index, bit_index_d;
    logic [3:0]      code, code_d;
    logic [8:0]      code_count, code_count_d;
    logic            code_counted, code_counted_d;
    logic [3:0][8:0] band_count, band_count_d;
    logic [3:0]      band_ovf, band_ovf_d;
    logic [1:0]      best_band, best_band_d;
    logic [11:0]     best_distance, best_distance_d;
    logic [10:0]     best_sum, best_sum_d;
    logic            have_best, have_best_d;
    logic [10:0]     target_sum_d;
    logic [3:0][8:0] count_d;
    logic [3:0]      sect_fail_d;
    logic            cal_fail_d;
    logic            done_d;
    logic [3:0]      ring_d;
    logic            cnt_en_d, cnt_rst_d;

    // helpers
    logic [10:0] sum_now;
    logic        ovf_any;
    logic        disturbed;
    logic [11:0] distance_now;
    logic [10:0] four_q;
    logic [3:0]  trial;
    logic [11:0] distance_code, distance_next;

    function automatic logic [11:0] gap(input logic [10:0] a, input logic [10:0] b);
        return (a >= b) ? {1'b0, a - b} : {1'b0, b - a};
    endfunction

    assign four_q = {q, 2'b00};
    assign trial  = code | (4'd1 << bit_index);

    always_comb begin
        phase_d         = phase;
        step_d          = step;
        tick_d          = tick;
        section_d       = section;
        band_d          = band;
        trim_d          = trim;
        bit_index_d     = bit_index;
        code_d          = code;
        code_count_d    = code_count;
        code_counted_d  = code_counted;
        band_count_d    = band_count;
        band_ovf_d      = band_ovf;
        best_band_d     = best_band;
        best_distance_d = best_distance;
        best_sum_d      = best_sum;
        have_best_d     = have_best;
        target_sum_d    = target_sum;
        count_d         = count;
        sect_fail_d     = sect_fail;
        cal_fail_d      = cal_fail;
        done_d          = 1'b0;
        ring_d          = ring;
        cnt_en_d        = 1'b0;

        sum_now       = '0;
        ovf_any       = 1'b0;
        disturbed     = 1'b0;
        distance_now  = '0;
        distance_code = '0;
        distance_next = '0;

        if (phase == Idle) begin
            ring_d = 4'd0;
            if (start) begin
                phase_d     = Bands;
                section_d   = 2'd0;
                band_d      = 2'd0;
                trim_d      = {4{MidCode}};
                have_best_d = 1'b0;
                sect_fail_d = 4'd0;
                cal_fail_d  = 1'b0;
                tick_d      = 4'd0;
                ring_d      = 4'd1;
            end else if (band_up && band != 2'd3) begin
                band_d = band + 2'd1;
            end else if (band_down && band != 2'd0) begin
                band_d = band - 2'd1;
            end
        end else if (reflost) begin
            // the clock stopped with the reference, so the window in progress is void and the
            // sequencer restarts the bias, then calibration from band 0
            phase_d     = Idle;
            band_d      = 2'd0;
            trim_d      = {4{MidCode}};
            have_best_d = 1'b0;
            sect_fail_d = 4'd0;
            tick_d      = 4'd0;
            ring_d      = 4'd0;
        end else if (tick != LastTick) begin
            tick_d    = tick + 4'd1;
            cnt_en_d  = (tick_d >= 4'd1) && (tick_d <= 4'd8);
        end else begin
            // window closed, count read
            tick_d = 4'd0;

            if (phase == Bands) begin
                band_count_d[section] = q;
                band_ovf_d[section]   = ovf;
                if (section != 2'd3) begin
                    section_d = section + 2'd1;
                end else begin
                    for (int s = 0; s < 4; s++) begin
                        sum_now = sum_now + {2'b00, band_count_d[s]};
                        ovf_any = ovf_any | band_ovf_d[s];
                    end

                    // a lone overflow beside counts under half scale means the reference
                    // stopped during that window, not a fast band
                    for (int s = 0; s < 4; s++)
                        if (!band_ovf_d[s] && band_count_d[s] < HalfScale) disturbed = disturbed | ovf_any;

                    distance_now = gap(sum_now, BandTarget[10:0]);
                    if (!ovf_any && (!have_best || distance_now < best_distance)) begin
                        best_band_d     = band;
                        best_distance_d = distance_now;
                        best_sum_d      = sum_now;
                        have_best_d     = 1'b1;
                    end

                    section_d = 2'd0;
                    if (disturbed) begin
                        band_d      = 2'd0;
                        have_best_d = 1'b0;
                    end else if (band != 2'd3) begin
                        band_d = band + 2'd1;
                    end else if (have_best_d) begin
                        phase_d        = Trims;
                        step_d         = Search;
                        band_d         = best_band_d;
                        target_sum_d   = best_sum_d;
                        bit_index_d    = 2'd3;
                        code_d         = 4'd0;
                        code_counted_d = 1'b0;
                        trim_d[0]      = 4'd8;
                    end else begin
                        phase_d     = Idle;
                        band_d      = 2'd0;
                        cal_fail_d  = 1'b1;
                        done_d      = 1'b1;
                    end
                end
            end else begin
                if (ovf) begin
                    // no trim code can overflow, so this window ran without a reference
                    phase_d     = Bands;
                    section_d   = 2'd0;
                    band_d      = 2'd0;
                    trim_d      = {4{MidCode}};
                    have_best_d = 1'b0;
                    sect_fail_d = 4'd0;
                end else begin
                    logic finish;
                    logic [3:0] final_code;
                    logic [8:0] final_count;
                    logic [11:0] final_distance;
                    finish         = 1'b0;
                    final_code     = code;
                    final_count    = code_count;
                    final_distance = '0;

                    case (step)
                        Search: begin
                            if ({1'b0, four_q} <= {1'b0, target_sum}) begin
                                code_d         = trial;
                                code_count_d   = q;
                                code_counted_d = 1'b1;
                            end
                            if (bit_index != 2'd0) begin
                                bit_index_d            = bit_index - 2'd1;
                                trim_d[section]        = code_d | (4'd1 << bit_index_d);
                            end else if (!code_counted_d) begin
                                step_d          = AtZero;
                                trim_d[section] = 4'd0;
                            end else if (code_d != 4'd15) begin
                                step_d          = AtNext;
                                trim_d[section] = code_d + 4'd1;
                            end else begin
                                finish         = 1'b1;
                                final_code     = code_d;
                                final_count    = code_count_d;
                                final_distance = gap({code_count_d, 2'b00}, target_sum);
                            end
                        end
                        AtZero: begin
                            code_count_d    = q;
                            code_counted_d  = 1'b1;
                            step_d          = AtNext;
                            trim_d[section] = code + 4'd1;
                        end
                        default: begin
                            distance_code = gap({code_count, 2'b00}, target_sum);
                            distance_next = gap(four_q, target_sum);
                            finish        = 1'b1;
                            if (distance_next < distance_code) begin
                                final_code     = code + 4'd1;
                                final_count    = q;
                                final_distance = distance_next;
                            end else begin
                                final_code     = code;
                                final_count    = code_count;
                                final_distance = distance_code;
                            end
                        end
                    endcase

                    if (finish) begin
                        trim_d[section]       = final_code;
                        count_d[section]      = final_count;
                        sect_fail_d[section]  = final_distance > FailLimit;
                        if (section != 2'd3) begin
                            section_d         = section + 2'd1;
                            step_d            = Search;
                            bit_index_d       = 2'd3;
                            code_d            = 4'd0;
                            code_counted_d    = 1'b0;
                            trim_d[section_d] = 4'd8;
                        end else begin
                            phase_d    = Idle;
                            cal_fail_d = |sect_fail_d;
                            done_d     = 1'b1;
                        end
                    end
                end
            end

            ring_d = (phase_d == Idle) ? 4'd0 : (4'd1 << section_d);
        end

        // the counter is held clear outside its windows, because its tspc first stage floats
        // wherever the clock gate was left open with ringclk resting high
        cnt_rst_d = (phase_d == Idle) || (tick_d == 4'd0);
    end

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= Idle;
            step          <= Search;
            tick          <= 4'd0;
            section       <= 2'd0;
            band          <= 2'd0;
            trim          <= {4{MidCode}};
            bit_index     <= 2'd3;
            code          <= 4'd0;
            code_count    <= 9'd0;
            code_counted  <= 1'b0;
            band_count    <= '0;
            band_ovf      <= 4'd0;
            best_band     <= 2'd0;
            best_distance <= 12'd0;
            best_sum      <= 11'd0;
            have_best     <= 1'b0;
            target_sum    <= 11'd0;
            count         <= '0;
            sect_fail     <= 4'd0;
            cal_fail      <= 1'b0;
            done          <= 1'b0;
            ring          <= 4'd0;
            cnt_en        <= 1'b0;
            cnt_rst       <= 1'b1;
        end else begin
            phase         <= phase_d;
            step          <= step_d;
            tick          <= tick_d;
            section       <= section_d;
            band          <= band_d;
            trim          <= trim_d;
            bit_index     <= bit_index_d;
            code          <= code_d;
            code_count    <= code_count_d;
            code_counted  <= code_counted_d;
            band_count    <= band_count_d;
            band_ovf      <= band_ovf_d;
            best_band     <= best_band_d;
            best_distance <= best_distance_d;
            best_sum      <= best_sum_d;
            have_best     <= have_best_d;
            target_sum    <= target_sum_d;
            count         <= count_d;
            sect_fail     <= sect_fail_d;
            cal_fail      <= cal_fail_d;
            done          <= done_d;
            ring          <= ring_d;
            cnt_en        <= cnt_en_d;
            cnt_rst       <= cnt_rst_d;
        end
    end

endmodule
