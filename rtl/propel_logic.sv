module propel_logic (
    input  logic        clk8,
    input  logic        rst_n,
    input  logic        sleep,

    // counter, fld, pfd
    input  logic [8:0]  q,
    input  logic        ovf,
    input  logic        fl_fast,
    input  logic        fl_slow,
    input  logic        early,
    input  logic        late,
    input  logic        reflost,

    // vctrl window monitor
    input  logic        vlow,
    input  logic        vhigh,

    // register bus
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // line and calibration
    output logic [1:0]  band,
    output logic [3:0]  trim0,
    output logic [3:0]  trim1,
    output logic [3:0]  trim2,
    output logic [3:0]  trim3,
    output logic [3:0]  ring,
    output logic        cnt_en,
    output logic        cnt_rst,

    // loop enables
    output logic        bias_en,
    output logic        obuf_en,
    output logic        preset,
    output logic        line_en,
    output logic        pfd_en,
    output logic        fld_en,
    output logic        fld_rst,
    output logic        cp_en,
    output logic        stop,

    // lanes
    output logic [2:0]  lane0_sele,
    output logic [2:0]  lane0_selo,
    output logic [7:0]  lane0_w,
    output logic [2:0]  lane1_sele,
    output logic [2:0]  lane1_selo,
    output logic [7:0]  lane1_w,
    output logic [2:0]  lane2_sele,
    output logic [2:0]  lane2_selo,
    output logic [7:0]  lane2_w,
    output logic [2:0]  lane3_sele,
    output logic [2:0]  lane3_selo,
    output logic [7:0]  lane3_w,

    // status
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [3:0]  sect_fail
);

    localparam logic [5:0] LockCycles = 6'd32;
    localparam logic [2:0] LostCycles = 3'd4;
    localparam logic [1:0] MaxRestarts = 2'd3;
    localparam logic [3:0] WindowCycles = 4'd8;

    typedef enum logic [2:0] {Bias, Preset, Calibrate, Lock, Sleep, Standby} state_t;

    // reset release and sleep synchronisers
    logic [1:0] reset_pipe;
    logic       reset_n;
    logic [1:0] sleep_pipe;
    logic       sleep_sync;

    always_ff @(posedge clk8 or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end
    assign reset_n = reset_pipe[1];

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) sleep_pipe <= 2'b00;
        else          sleep_pipe <= {sleep_pipe[0], sleep};
    end
    assign sleep_sync = sleep_pipe[1];

    // window flag synchronisers
    logic [1:0] vlow_pipe, vhigh_pipe;
    logic       vlow_sync, vhigh_sync;

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            vlow_pipe  <= 2'b00;
            vhigh_pipe <= 2'b00;
        end else begin
            vlow_pipe  <= {vlow_pipe[0], vlow};
            vhigh_pipe <= {vhigh_pipe[0], vhigh};
        end
    end
    assign vlow_sync  = vlow_pipe[1];
    assign vhigh_sync = vhigh_pipe[1];

    // registers
    logic        recal_request;
    logic        recal_taken;
    logic [4:0]  settle_cycles;
    logic [2:0]  preset_cycles;
    logic [7:0]  lock_timeout;
    logic [3:0][6:0] lane_target;
    logic [3:0][6:0] lane_position;

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            recal_request <= 1'b0;
            settle_cycles <= 5'd9;
            preset_cycles <= 3'd3;
            lock_timeout  <= 8'd128;
            lane_target   <= '0;
        end else begin
            if (we && addr == 4'h0 && wdata[0]) recal_request <= 1'b1;
            else if (recal_taken)               recal_request <= 1'b0;
            if (we && addr == 4'h1) begin
                settle_cycles <= wdata[4:0];
                preset_cycles <= wdata[7:5];
                lock_timeout  <= wdata[15:8];
            end
            for (int lane = 0; lane < 4; lane++)
                if (we && addr == 4'(lane + 2) && wdata[6:0] < 7'd96) lane_target[lane] <= wdata[6:0];
        end
    end

    // calibration engine
    logic            cal_start, cal_finished;
    logic            band_up, band_down;
    logic [3:0][3:0] trim;
    logic [3:0]      cal_ring;
    logic            cal_cnt_en, cal_cnt_rst;
    logic [3:0][8:0] cal_count;
    logic [10:0]     cal_target;
    logic            trim_fail;

    propel_cal calibration (
        .clk8       (clk8),
        .reset_n    (reset_n),
        .start      (cal_start),
        .band_up    (band_up),
        .band_down  (band_down),
        .q          (q),
        .ovf        (ovf),
        .reflost    (reflost),
        .done       (cal_finished),
        .band       (band),
        .trim       (trim),
        .ring       (cal_ring),
        .cnt_en     (cal_cnt_en),
        .cnt_rst    (cal_cnt_rst),
        .cal_fail   (trim_fail),
        .sect_fail  (sect_fail),
        .count      (cal_count),
        .target_sum (cal_target)
    );

    assign trim0   = trim[0];
    assign trim1   = trim[1];
    assign trim2   = trim[2];
    assign trim3   = trim[3];
    assign ring    = cal_ring;
    assign cnt_en  = cal_cnt_en;
    assign cnt_rst = cal_cnt_rst;

    // sequencer
    state_t     state, state_d;
    logic [4:0] wait_count, wait_count_d;
    logic       need_cal, need_cal_d;
    logic [1:0] restarts, restarts_d;
    logic       first_cycle, first_cycle_d;
    logic [5:0] good_cycles, good_cycles_d;
    logic [2:0] bad_cycles, bad_cycles_d;
    logic [7:0] lock_timer, lock_timer_d;
    logic       locked_d;
    logic       cal_done_d;
    logic [3:0] low_run, low_run_d;
    logic [3:0] high_run, high_run_d;
    logic       window_last;
    logic [3:0] band_moves, band_moves_d;
    logic       moved, moved_d;
    logic [1:0] left_band, left_band_d;
    logic       recovery_recal, recovery_recal_d;
    logic       recovery_cal_due, recovery_cal_due_d;
    logic       recovery_stopped, recovery_stopped_d;
    logic       forget_moves;
    logic       flag_counting;
    logic       move_up, move_down;
    logic       fail;
    logic       give_up;
    logic       flags_read;
    logic       window_seen;

    always_comb begin
        state_d            = state;
        wait_count_d       = wait_count;
        need_cal_d         = need_cal;
        restarts_d         = restarts;
        first_cycle_d      = 1'b0;
        good_cycles_d      = good_cycles;
        bad_cycles_d       = bad_cycles;
        lock_timer_d       = lock_timer;
        locked_d           = locked;
        cal_done_d         = cal_done;
        low_run_d          = 4'd0;
        high_run_d         = 4'd0;
        band_moves_d       = band_moves;
        moved_d            = moved;
        left_band_d        = left_band;
        recovery_recal_d   = recovery_recal;
        recovery_cal_due_d = recovery_cal_due;
        recovery_stopped_d = recovery_stopped;
        forget_moves       = 1'b0;
        flag_counting      = 1'b0;
        move_up            = 1'b0;
        move_down          = 1'b0;
        band_up            = 1'b0;
        band_down          = 1'b0;
        cal_start          = 1'b0;
        recal_taken        = 1'b0;
        fail               = 1'b0;
        give_up            = 1'b0;
        flags_read         = 1'b0;
        window_seen        = 1'b0;

        case (state)
            Bias: begin
                if (sleep_sync) begin
                    state_d = Sleep;
                end else if (wait_count >= settle_cycles) begin
                    state_d      = Preset;
                    wait_count_d = 5'd1;
                end else begin
                    wait_count_d = wait_count + 5'd1;
                end
            end

            Preset: begin
                if (sleep_sync) begin
                    state_d = Sleep;
                end else if (wait_count >= {2'b00, preset_cycles}) begin
                    if (need_cal || recal_request) begin
                        state_d            = Calibrate;
                        cal_start          = 1'b1;
                        cal_done_d         = 1'b0;
                        need_cal_d         = 1'b0;
                        restarts_d         = 2'd0;
                        band_moves_d       = 4'd0;
                        recal_taken        = recal_request;
                        recovery_cal_due_d = 1'b0;
                        forget_moves       = recal_request || !recovery_cal_due;
                    end else begin
                        state_d       = Lock;
                        first_cycle_d = 1'b1;
                        good_cycles_d = 6'd0;
                        bad_cycles_d  = 3'd0;
                        lock_timer_d  = 8'd0;
                    end
                end else begin
                    wait_count_d = wait_count + 5'd1;
                end
            end

            Calibrate: begin
                // a sleep waits for the end of calibration
                if (reflost) begin
                    state_d      = Bias;
                    wait_count_d = 5'd0;
                    need_cal_d   = 1'b1;
                end else if (cal_finished) begin
                    cal_done_d = 1'b1;
                    if (sleep_sync) begin
                        state_d = Sleep;
                    end else begin
                        state_d       = Lock;
                        first_cycle_d = 1'b1;
                        good_cycles_d = 6'd0;
                        bad_cycles_d  = 3'd0;
                        lock_timer_d  = 8'd0;
                    end
                end
            end

            Lock: begin
                // flags of the first cycle after line_en are never read, then a clear
                // cycle and a read cycle alternate, so every read follows a clear
                flags_read  = !first_cycle && !fld_rst;
                window_seen = vlow_sync || vhigh_sync || window_last;

                if (flags_read) begin
                    if (window_seen && !early && !late) begin
                        // a railed vctrl holds off lock but never loses it
                        good_cycles_d = 6'd0;
                    end else if (early || late) begin
                        good_cycles_d = 6'd0;
                        bad_cycles_d  = (bad_cycles >= LostCycles) ? bad_cycles : bad_cycles + 3'd2;
                        if (locked && bad_cycles_d >= LostCycles) begin
                            locked_d     = 1'b0;
                            lock_timer_d = 8'd0;
                        end
                    end else begin
                        bad_cycles_d  = 3'd0;
                        good_cycles_d = (good_cycles >= LockCycles) ? good_cycles : good_cycles + 6'd2;
                        if (good_cycles_d >= LockCycles) locked_d = 1'b1;
                    end
                end

                if (!locked_d) lock_timer_d = lock_timer + 8'd1;
                if (locked_d && !locked) begin
                    restarts_d   = 2'd0;
                    forget_moves = 1'b1;
                end

                // once recovery has stopped, the loop holds its band with the pump on and only a
                // lost reference or a register request restarts it
                fail = reflost || (!recovery_stopped && ((flags_read && (fl_fast || fl_slow)) ||
                                                         (!locked_d && lock_timer >= lock_timeout)));

                // a second recalibration of its own without a lock in between would only repeat the first
                give_up = fail && !reflost && !recal_request && restarts == MaxRestarts && recovery_recal;

                // runs of a railed vctrl, counted once the pump is on
                if (cp_en && !recovery_stopped && vlow_sync)  low_run_d  = low_run + 4'd1;
                if (cp_en && !recovery_stopped && vhigh_sync) high_run_d = high_run + 4'd1;
                flag_counting = (low_run_d != 4'd0) || (high_run_d != 4'd0);
                move_up       = high_run_d >= WindowCycles;
                move_down     = !move_up && low_run_d >= WindowCycles;

                // a sleep waits for a flag run to end or to commit its move, so no move is lost
                if (sleep_sync && !flag_counting) begin
                    state_d  = Sleep;
                    locked_d = 1'b0;
                end else if (give_up) begin
                    recovery_stopped_d = 1'b1;
                    restarts_d         = 2'd0;
                    low_run_d          = 4'd0;
                    high_run_d         = 4'd0;
                end else if (fail || recal_request) begin
                    // reflost holds until bias_en falls, so a lost reference restarts the bias
                    if (reflost) begin
                        state_d      = Bias;
                        wait_count_d = 5'd0;
                    end else begin
                        state_d      = Preset;
                        wait_count_d = 5'd1;
                    end
                    locked_d = 1'b0;
                    if (!fail) begin
                        need_cal_d = 1'b1;
                    end else if (restarts == MaxRestarts) begin
                        need_cal_d         = 1'b1;
                        restarts_d         = 2'd0;
                        recovery_cal_due_d = 1'b1;
                        recovery_recal_d   = 1'b1;
                    end else begin
                        restarts_d = restarts + 2'd1;
                    end
                end else if ((move_up && band == 2'd3) || (move_down && band == 2'd0)) begin
                    // no faster or slower band is left, so calibrate again, but only once
                    // without a lock in between
                    low_run_d  = 4'd0;
                    high_run_d = 4'd0;
                    if (recovery_recal) begin
                        recovery_stopped_d = 1'b1;
                    end else begin
                        state_d            = Preset;
                        wait_count_d       = 5'd1;
                        locked_d           = 1'b0;
                        need_cal_d         = 1'b1;
                        recovery_cal_due_d = 1'b1;
                        recovery_recal_d   = 1'b1;
                        if (band_moves != 4'd15) band_moves_d = band_moves + 4'd1;
                    end
                end else if (move_up || move_down) begin
                    // a move back to the band just left would cycle, as T lies between the two
                    low_run_d  = 4'd0;
                    high_run_d = 4'd0;
                    if (moved && left_band == (move_up ? band + 2'd1 : band - 2'd1)) begin
                        recovery_stopped_d = 1'b1;
                    end else begin
                        state_d      = Preset;
                        wait_count_d = 5'd1;
                        locked_d     = 1'b0;
                        band_up      = move_up;
                        band_down    = move_down;
                        moved_d      = 1'b1;
                        left_band_d  = band;
                        if (band_moves != 4'd15) band_moves_d = band_moves + 4'd1;
                    end
                end
            end

            Sleep: begin
                state_d = Standby;
            end

            default: begin
                if (!sleep_sync) begin
                    state_d      = Bias;
                    wait_count_d = 5'd1;
                    forget_moves = 1'b1;
                end
            end
        endcase

        if (forget_moves) begin
            moved_d            = 1'b0;
            recovery_recal_d   = 1'b0;
            recovery_stopped_d = 1'b0;
        end
    end

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            state            <= Bias;
            wait_count       <= 5'd0;
            need_cal         <= 1'b1;
            restarts         <= 2'd0;
            first_cycle      <= 1'b0;
            good_cycles      <= 6'd0;
            bad_cycles       <= 3'd0;
            lock_timer       <= 8'd0;
            locked           <= 1'b0;
            cal_done         <= 1'b0;
            low_run          <= 4'd0;
            high_run         <= 4'd0;
            window_last      <= 1'b0;
            band_moves       <= 4'd0;
            moved            <= 1'b0;
            left_band        <= 2'd0;
            recovery_recal   <= 1'b0;
            recovery_cal_due <= 1'b0;
            recovery_stopped <= 1'b0;
        end else begin
            state            <= state_d;
            wait_count       <= wait_count_d;
            need_cal         <= need_cal_d;
            restarts         <= restarts_d;
            first_cycle      <= first_cycle_d;
            good_cycles      <= good_cycles_d;
            bad_cycles       <= bad_cycles_d;
            lock_timer       <= lock_timer_d;
            locked           <= locked_d;
            cal_done         <= cal_done_d;
            low_run          <= low_run_d;
            high_run         <= high_run_d;
            window_last      <= vlow_sync || vhigh_sync;
            band_moves       <= band_moves_d;
            moved            <= moved_d;
            left_band        <= left_band_d;
            recovery_recal   <= recovery_recal_d;
            recovery_cal_due <= recovery_cal_due_d;
            recovery_stopped <= recovery_stopped_d;
        end
    end

    assign cal_fail = trim_fail || recovery_stopped;

    // enables, registered from the next state so that none can glitch
    // bias_en drops for one cycle when the bias restarts after a lost reference
    // on a sleep bias_en holds for the Sleep cycle and falls one cycle after the line, pump and buffers
    logic awake_d, bias_d, lock_d, lock_running, bias_restart;
    assign bias_restart = (state_d == Bias) && (state == Calibrate || state == Lock);
    assign awake_d      = (state_d != Sleep) && (state_d != Standby) && !bias_restart;
    assign bias_d       = awake_d || (state_d == Sleep && bias_en);
    assign lock_d       = (state_d == Lock);
    assign lock_running = lock_d && (state == Lock);

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            bias_en <= 1'b0;
            obuf_en <= 1'b0;
            preset  <= 1'b0;
            line_en <= 1'b0;
            pfd_en  <= 1'b0;
            fld_en  <= 1'b0;
            fld_rst <= 1'b0;
            cp_en   <= 1'b0;
        end else begin
            bias_en <= bias_d;
            obuf_en <= awake_d;
            preset  <= (state_d == Preset) || (state_d == Calibrate);
            line_en <= lock_d;
            pfd_en  <= lock_d;
            fld_en  <= lock_d;
            fld_rst <= lock_running && (first_cycle || !fld_rst);
            cp_en   <= lock_running;
        end
    end

    // stop rises on a falling edge, so div8's reset never cuts a clk8 pulse, and
    // clears as soon as sleep falls, because clk8 is stopped by then
    logic stop_clear_n;
    assign stop_clear_n = rst_n & sleep;

    always_ff @(negedge clk8 or negedge stop_clear_n) begin
        if (!stop_clear_n) stop <= 1'b0;
        else               stop <= (state == Standby);
    end

    // lanes
    logic [3:0][2:0] lane_sele, lane_selo;
    logic [3:0][7:0] lane_w;

    for (genvar lane = 0; lane < 4; lane++) begin : lanes
        propel_lane mover (
            .clk8     (clk8),
            .reset_n  (reset_n),
            .target   (lane_target[lane]),
            .sele     (lane_sele[lane]),
            .selo     (lane_selo[lane]),
            .w        (lane_w[lane]),
            .position (lane_position[lane])
        );
    end

    assign lane0_sele = lane_sele[0];
    assign lane0_selo = lane_selo[0];
    assign lane0_w    = lane_w[0];
    assign lane1_sele = lane_sele[1];
    assign lane1_selo = lane_selo[1];
    assign lane1_w    = lane_w[1];
    assign lane2_sele = lane_sele[2];
    assign lane2_selo = lane_selo[2];
    assign lane2_w    = lane_w[2];
    assign lane3_sele = lane_sele[3];
    assign lane3_selo = lane_selo[3];
    assign lane3_w    = lane_w[3];

    // register read
    always_comb begin
        rdata = 16'd0;
        case (addr)
            4'h1: rdata = {lock_timeout, preset_cycles, settle_cycles};
            4'h2: rdata = {1'b0, lane_position[0], 1'b0, lane_target[0]};
            4'h3: rdata = {1'b0, lane_position[1], 1'b0, lane_target[1]};
            4'h4: rdata = {1'b0, lane_position[2], 1'b0, lane_target[2]};
            4'h5: rdata = {1'b0, lane_position[3], 1'b0, lane_target[3]};
            4'h6: rdata = {1'b0, state, restarts, band, sect_fail, recovery_stopped, cal_fail, cal_done, locked};
            4'h7: rdata = {trim[3], trim[2], trim[1], trim[0]};
            4'h8: rdata = {7'd0, cal_count[0]};
            4'h9: rdata = {7'd0, cal_count[1]};
            4'hA: rdata = {7'd0, cal_count[2]};
            4'hB: rdata = {7'd0, cal_count[3]};
            4'hC: rdata = {5'd0, cal_target};
            4'hD: rdata = {8'd0, band_moves, 2'd0, vhigh_sync, vlow_sync};
            default: rdata = 16'd0;
        endcase
    end

endmodule
