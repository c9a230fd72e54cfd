`timescale 1ns / 1ps

module lacetank_logic (
    input  logic        clk_half,
    input  logic        div,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [1:0]  res,
    input  logic [1:0]  pol,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic        lock,
    output logic        ref_lost,
    output logic        standby_ack,
    output logic [6:0]  coarse,
    output logic [62:0] fine,
    output logic        dither,
    output logic        en_squarer,
    output logic        bias_low_power,
    output logic        en_osc,
    output logic        en_div,
    output logic        en_buf,
    output logic        en_pulse,
    output logic        en_comp,
    output logic        en_share
);

    typedef enum logic [3:0] {
        OFF      = 4'd0,
        WAKE     = 4'd1,
        BAND     = 4'd2,
        FINE     = 4'd3,
        STEP     = 4'd4,
        ACQUIRE  = 4'd5,
        TRACK    = 4'd6,
        ENTER    = 4'd7,
        SLEEP    = 4'd8,
        FAIL     = 4'd9,
        FORCED   = 4'd10
    } state_t;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        OPEN,
        READ
    } measure_t;

    localparam int SETTLE_CYCLES = 8;
    localparam int WAKE_CYCLES = 5;
    localparam int SAR_STEPS = 6;
    localparam logic [9:0] MIDDLE = 10'd512;

    // step after the successive approximation, in sixteenths of a unit
    localparam logic [9:0] HALF_UNIT = 10'd8;

    // acquisition steps in units, each no larger than the sum of those after
    // it plus one, so a wrong decision can be undone
    function automatic logic [3:0] acquisition_step(input logic [2:0] index, input logic quick);
        case (index)
            3'd0:    acquisition_step = 4'd8;
            3'd1:    acquisition_step = 4'd4;
            3'd2:    acquisition_step = 4'd2;
            3'd3:    acquisition_step = quick ? 4'd1 : 4'd2;
            default: acquisition_step = 4'd1;
        endcase
    endfunction

    function automatic logic [16:0] distance(input logic [16:0] a, input logic [16:0] b);
        distance = (a > b) ? a - b : b - a;
    endfunction

    function automatic logic [9:0] move(input logic [9:0] code, input logic down,
                                        input logic [9:0] amount);
        if (down)
            move = (code > amount) ? code - amount : 10'd0;
        else
            move = (code < 10'd1023 - amount) ? code + amount : 10'd1023;
    endfunction

    logic rst_half_n, rst_div_n;

    reset_synchroniser half_reset (.clk(clk_half), .rst_n, .rst_sync_n(rst_half_n));
    reset_synchroniser div_reset (.clk(div), .rst_n, .rst_sync_n(rst_div_n));

    // registers
    logic       start, standby_bit, force_bit, track_bit, keep_bit;
    logic [3:0] follow, run_length;
    logic [1:0] window_exponent, change_limit;
    logic [3:0] balance;
    logic [5:0] band_step;
    logic [3:0] band_exponent, fine_exponent;
    logic [7:0] loss_count;
    logic       ref_lost_seen;
    logic       follow_refused, start_refused;

    // sequencer
    state_t     state;
    logic       resume, calibrated, cal_fail, lock_held, pol_latched;
    logic [1:0] band_searches;
    logic [2:0] stage;
    logic [2:0] sar_bit;
    logic [6:0] trial, coarse_found, coarse_pending;
    logic [5:0] fine_found;
    logic [16:0] goal, best_count;
    logic [9:0] code_pending;
    logic       load_pending;
    logic [7:0] timer, slip_timer;
    logic       deciding;
    logic [2:0] acquisition_index;
    logic [1:0] collected;
    logic [3:0] slow_sum;
    logic       quick, captured, dormant, slipped, slip_sign, leapt;
    logic       detect;
    logic [7:0] lock_timer;
    logic [10:0] loss_timer;
    logic [4:0] changes;
    logic [2:0] ups, downs;
    logic       started;
    logic       pol_last;

    // measurement
    measure_t   measure;
    logic       measure_go, measure_done, window;
    logic [15:0] window_timer;
    logic [16:0] count, count_first, count_sync, count_seen, measured;
    logic       still, state_step;
    logic [3:0] exponent;

    // tracking gear
    logic [9:0] code;
    logic [1:0] gear_pol;
    logic       gear_enable;

    // standby and watchdog
    logic       standby_sync, request, heartbeat, lost, lost_sync, lost_last;

    assign request = standby_sync | standby_bit;

    synchroniser #(.WIDTH(2)) half_synchroniser (
        .clk(clk_half), .rst_n(rst_half_n), .d({standby, lost}), .q({standby_sync, lost_sync}));

    // decision helpers
    logic [1:0] slow_bits;
    logic [1:0] slow_pair;
    logic       keep;
    logic [6:0] coarse_kept;
    logic [5:0] fine_kept;
    logic [7:0] cold_follow;
    logic [3:0] vote;
    logic       searching, vote_done, vote_down, vote_held;
    logic       stepped, last_down, reversing, confirmed, first_unconfirmed, first_disputed;
    logic       window_end;
    logic [3:0] step_units;
    logic [7:0] quick_follow, slip_follow;
    logic [2:0] lane_changes;
    logic [5:0] fine_units;
    logic [6:0] hop_reach;
    logic       hop_up, hop_down, at_end;

    assign slow_bits = res ^ pol;
    assign slow_pair = {1'b0, slow_bits[0]} + {1'b0, slow_bits[1]};
    assign lane_changes = {2'b0, pol[0] != pol_last} + {2'b0, pol[1] != pol[0]};
    assign fine_units = code[9:4];

    // successive approximation keeps a trial bit when the count reaches its goal
    assign keep = measured >= goal;
    assign coarse_kept = keep ? trial : trial & ~(7'd1 << sar_bit);
    assign fine_kept = keep ? fine_units : fine_units & ~(6'd1 << sar_bit);

    // the phase follows a step with a time constant of 1/beta
    assign cold_follow = 8'd3 * {4'b0, follow} + 8'd1;
    assign hop_reach = {1'b0, band_step[5:1]} + 7'd2;
    assign at_end = fine_units == 6'd0 || fine_units == 6'd63;
    assign hop_up = {1'b0, fine_units} > 7'd32 + hop_reach && coarse < 7'd127;
    assign hop_down = {1'b0, fine_units} + hop_reach < 7'd32 && coarse > 7'd0;

    // Relock ends its successive approximation after the unit step, because a
    // second unit step overshoots from a remainder of a few tenths of a unit
    // that still gives seven of eight bits. Its unit step and the half-unit
    // steps after every acquisition move only on seven of eight, so that a
    // tank held close to its target, whose residue is mixed, is left there.
    //
    // Bits taken while the phase still follows the last relock step vote for
    // that step's direction, and far from the stable point the pull is a
    // third of its small-signal value, so the follow can outlast its count.
    // A relock step that continues the last one's direction moves only on
    // seven of eight bits, and a vote that moves nothing still halves the
    // step. A step of 4 or 2 units that reverses the last one is taken as
    // soon as four bits agree. The first step needs two such votes in a row,
    // because a capture that started near the unstable point still votes for
    // the side it leaves.
    assign searching = acquisition_index == (quick ? 3'd4 : 3'(SAR_STEPS));
    assign window_end = detect && lock_timer == 8'd1;
    assign vote = slow_sum + {2'b0, slow_pair};
    assign reversing = stepped && ((collected == 2'd1) ? (vote == 4'd4) != last_down
                                                       : (vote > 4'd4) != last_down);
    assign vote_done = collected == 2'd3
                       || (quick && !searching && acquisition_index != 3'd0 && step_units > 4'd1
                           && collected == 2'd1 && (vote == 4'd0 || vote == 4'd4) && reversing);
    assign vote_down = (collected == 2'd1) ? vote == 4'd4 : vote > 4'd4;
    assign first_unconfirmed = quick && acquisition_index == 3'd0 && !vote_held && !confirmed;
    assign first_disputed = quick && acquisition_index == 3'd0 && confirmed && vote_down != last_down;
    assign vote_held = collected == 2'd3
                       && ((searching || (quick && (step_units == 4'd1 || !reversing)))
                           ? vote > 4'd1 && vote < 4'd7 : vote == 4'd4);

    assign step_units = acquisition_step(acquisition_index, quick);

    // Relock follows its steps of 8 and 4 units for three and two times the
    // follow, so that a step past the target by about a unit shows in the
    // vote.
    assign quick_follow = {4'b0, follow}
                          + ((step_units > 4'd2) ? {4'b0, follow} : 8'd0)
                          + ((step_units > 4'd4) ? {4'b0, follow} : 8'd0);

    // A polarity change is a slip to the other crossing, whose residue votes
    // the wrong way until the phase has come round to its stable side. The
    // vote waits until the residue turns, or for eight times the follow if the
    // phase settles on the side where it landed, and never ends before the
    // follow of the last step. The first decisions after the comparators and
    // sharing are enabled are compared with the zeros given while off, so
    // changes count from the second.
    assign slip_follow = {1'b0, follow, 3'b0};

    // measurement engine
    always_ff @(posedge clk_half or negedge rst_half_n)
        if (!rst_half_n) begin
            measure <= IDLE;
            measure_done <= 1'b0;
            window <= 1'b0;
            window_timer <= '0;
            count_first <= '0;
            count_sync <= '0;
            count_seen <= '0;
            measured <= '0;
            still <= 1'b0;
            state_step <= 1'b0;
        end else begin
            state_step <= state == STEP;
            count_first <= count;
            count_sync <= count_first;
            measure_done <= 1'b0;
            case (measure)
                IDLE:
                    if (measure_go) begin
                        measure <= SETTLE;
                        window_timer <= 16'(SETTLE_CYCLES - 1);
                    end
                SETTLE:
                    if (window_timer == '0) begin
                        measure <= OPEN;
                        window <= 1'b1;
                        window_timer <= (16'd1 << exponent) - 16'd1;
                    end else
                        window_timer <= window_timer - 16'd1;
                OPEN:
                    if (window_timer == '0) begin
                        measure <= READ;
                        window <= 1'b0;
                        window_timer <= 16'd3;
                        still <= 1'b0;
                    end else
                        window_timer <= window_timer - 16'd1;
                default: begin
                    // the count is read once it has been still for two cycles
                    count_seen <= count_sync;
                    if (window_timer != '0)
                        window_timer <= window_timer - 16'd1;
                    else if (count_sync != count_seen)
                        still <= 1'b0;
                    else if (!still)
                        still <= 1'b1;
                    else begin
                        measured <= count_sync;
                        measure_done <= 1'b1;
                        measure <= IDLE;
                    end
                end
            endcase
        end

    band_counter counter (.div, .rst_n(rst_div_n), .window, .every(state_step), .count);

    reference_watchdog watchdog (.div, .rst_n(rst_div_n), .armed(en_div), .heartbeat, .lost);

    always_ff @(posedge clk_half or negedge rst_half_n)
        if (!rst_half_n)
            heartbeat <= 1'b0;
        else
            heartbeat <= ~heartbeat;

    // sequencer
    always_ff @(posedge clk_half or negedge rst_half_n)
        if (!rst_half_n) begin
            state <= OFF;
            resume <= 1'b0;
            started <= 1'b0;
            calibrated <= 1'b0;
            cal_fail <= 1'b0;
            lock_held <= 1'b0;
            pol_latched <= 1'b0;
            band_searches <= '0;
            stage <= '0;
            sar_bit <= '0;
            trial <= '0;
            coarse_found <= 7'd64;
            coarse_pending <= 7'd64;
            coarse <= 7'd64;
            fine_found <= 6'd32;
            goal <= '0;
            best_count <= '0;
            code_pending <= MIDDLE;
            load_pending <= 1'b0;
            timer <= '0;
            slip_timer <= '0;
            deciding <= 1'b0;
            acquisition_index <= '0;
            collected <= '0;
            slow_sum <= '0;
            quick <= 1'b0;
            captured <= 1'b0;
            slipped <= 1'b0;
            stepped <= 1'b0;
            confirmed <= 1'b0;
            last_down <= 1'b0;
            slip_sign <= 1'b0;
            leapt <= 1'b0;
            dormant <= 1'b0;
            detect <= 1'b0;
            lock_timer <= '0;
            loss_timer <= '0;
            changes <= '0;
            ups <= '0;
            downs <= '0;
            pol_last <= 1'b0;
            measure_go <= 1'b0;
            exponent <= 4'd11;
            standby_ack <= 1'b0;
            loss_count <= '0;
            band_step <= 6'd40;
            ref_lost_seen <= 1'b0;
            start_refused <= 1'b0;
            lost_last <= 1'b0;
        end else begin
            measure_go <= 1'b0;
            load_pending <= 1'b0;
            lost_last <= lost_sync;
            if (state != SLEEP && state != ENTER)
                dormant <= 1'b0;
            pol_last <= pol[1];
            deciding <= en_comp & en_share;
            if (load_pending)
                coarse <= coarse_pending;
            if (lost_sync)
                ref_lost_seen <= 1'b1;

            // lock window statistics
            if (detect) begin
                changes <= (changes > 5'd27) ? 5'd31 : changes + {2'b0, lane_changes};
                lock_timer <= lock_timer - 8'd1;
                if (lock_timer == 8'd1) begin
                    lock_timer <= 8'd16 << window_exponent;
                    changes <= '0;
                    ups <= '0;
                    downs <= '0;
                    leapt <= 1'b0;
                end
            end

            // register writes that reach the sequencer
            if (reg_we && reg_addr == 4'd6)
                band_step <= reg_wdata[5:0];
            if (reg_we && reg_addr == 4'd8)
                loss_count <= '0;
            if (reg_we && reg_addr == 4'd1 && reg_wdata[2])
                ref_lost_seen <= 1'b0;
            if (reg_we && reg_addr == 4'd9 && reg_wdata[1])
                start_refused <= 1'b0;

            // a start cannot wake a loop that is entering or in standby
            if (start && (state == SLEEP || state == ENTER))
                start_refused <= 1'b1;

            if (start && state != SLEEP && state != ENTER) begin
                state <= WAKE;
                resume <= 1'b0;
                started <= 1'b1;
                calibrated <= 1'b0;
                cal_fail <= 1'b0;
                lock_held <= 1'b0;
                band_searches <= '0;
                detect <= 1'b0;
                timer <= 8'(WAKE_CYCLES - 1);
            end else if (request && state != SLEEP && state != ENTER) begin
                // standby keeps every code, and a calibrated loop resumes by relock
                state <= ENTER;
                resume <= calibrated;
                lock_held <= 1'b0;
                // an interrupted band search is not counted
                if (state == BAND || state == FINE || state == STEP)
                    band_searches <= band_searches - 2'd1;
                detect <= 1'b0;
                if (calibrated && (state == ACQUIRE || state == TRACK) && (hop_up || hop_down)) begin
                    coarse_pending <= hop_up ? coarse + 7'd1 : coarse - 7'd1;
                    code_pending <= move(code, hop_up, {band_step, 4'd0});
                    load_pending <= 1'b1;
                end
                timer <= (state == OFF) ? 8'd0 : (state == FAIL) ? 8'd1 : 8'd2;
            end else if (force_bit && state != FORCED && state != SLEEP && state != ENTER) begin
                state <= FORCED;
                lock_held <= 1'b0;
                detect <= 1'b0;
            end else
                case (state)
                    OFF: ;

                    FAIL: ;

                    WAKE:
                        if (timer != '0)
                            timer <= timer - 8'd1;
                        else if (band_searches == 2'd2) begin
                            state <= FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            state <= BAND;
                            band_searches <= band_searches + 2'd1;
                            stage <= '0;
                            sar_bit <= 3'd6;
                            trial <= 7'd64;
                            coarse_pending <= 7'd64;
                            code_pending <= MIDDLE;
                            load_pending <= 1'b1;
                            goal <= 17'd1 << band_exponent;
                            exponent <= band_exponent;
                            measure_go <= 1'b1;
                        end

                    BAND:
                        if (measure_done)
                            case (stage)
                                3'd0: begin
                                    if (sar_bit == '0) begin
                                        trial <= coarse_kept;
                                        coarse_pending <= coarse_kept;
                                        stage <= 3'd1;
                                    end else begin
                                        trial <= coarse_kept | (7'd1 << (sar_bit - 3'd1));
                                        coarse_pending <= coarse_kept | (7'd1 << (sar_bit - 3'd1));
                                        sar_bit <= sar_bit - 3'd1;
                                    end
                                    load_pending <= 1'b1;
                                    measure_go <= 1'b1;
                                end
                                3'd1: begin
                                    // the last bit leaves the code on one side, so the next is
                                    // counted too
                                    best_count <= measured;
                                    coarse_found <= trial;
                                    if (measured >= goal && trial != 7'd127) begin
                                        stage <= 3'd2;
                                        coarse_pending <= trial + 7'd1;
                                        load_pending <= 1'b1;
                                        measure_go <= 1'b1;
                                    end else
                                        stage <= 3'd3;
                                end
                                default: begin
                                    stage <= 3'd3;
                                    if (distance(measured, goal) < distance(best_count, goal)) begin
                                        best_count <= measured;
                                        coarse_found <= trial + 7'd1;
                                    end
                                end
                            endcase
                        else if (stage == 3'd3) begin
                            if ((coarse_found == 7'd0 && best_count + (goal >> 9) < goal)
                                || (coarse_found == 7'd127 && best_count > goal + (goal >> 9))) begin
                                state <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                state <= FINE;
                                stage <= '0;
                                sar_bit <= 3'd5;
                                coarse_pending <= coarse_found;
                                code_pending <= MIDDLE;
                                load_pending <= 1'b1;
                                goal <= 17'd1 << fine_exponent;
                                exponent <= fine_exponent;
                                measure_go <= 1'b1;
                            end
                        end

                    FINE:
                        if (measure_done) begin
                            if (stage == 3'd0 && measured != goal && sar_bit != '0) begin
                                code_pending[9:4] <= fine_kept | (6'd1 << (sar_bit - 3'd1));
                                sar_bit <= sar_bit - 3'd1;
                                load_pending <= 1'b1;
                                measure_go <= 1'b1;
                            end else if (stage == 3'd0 && measured != goal) begin
                                code_pending[9:4] <= fine_kept;
                                stage <= 3'd1;
                                load_pending <= 1'b1;
                                measure_go <= 1'b1;
                            end else if ((fine_units == 6'd0 || fine_units == 6'd63)
                                         && distance(measured, goal) > 17'd1) begin
                                state <= FAIL;
                                cal_fail <= 1'b1;
                            end else if (keep_bit) begin
                                calibrated <= 1'b1;
                                state <= ACQUIRE;
                                acquisition_index <= '0;
                                stepped <= 1'b0;
                                confirmed <= 1'b0;
                                timer <= cold_follow;
                                collected <= '0;
                                slow_sum <= '0;
                                quick <= 1'b0;
                                captured <= 1'b0;
                                slipped <= 1'b0;
                            end else begin
                                // The band step is counted on the free-running tank in the
                                // neighbouring band, on every divider cycle and over four times
                                // the fine window, because one count of the fine window is
                                // several units.
                                state <= STEP;
                                stage <= '0;
                                fine_found <= fine_units;
                                coarse_pending <= coarse;
                                code_pending <= (coarse != 7'd127) ? 10'd1008 : 10'd0;
                                load_pending <= 1'b1;
                                exponent <= (fine_exponent > 4'd13) ? 4'd15 : fine_exponent + 4'd2;
                                measure_go <= 1'b1;
                            end
                        end

                    STEP:
                        if (measure_done) begin
                            if (stage == 3'd0) begin
                                goal <= measured;
                                stage <= 3'd1;
                                sar_bit <= 3'd5;
                                coarse_pending <= (coarse != 7'd127) ? coarse + 7'd1 : coarse - 7'd1;
                                code_pending <= MIDDLE;
                                load_pending <= 1'b1;
                                measure_go <= 1'b1;
                            end else if (measured != goal && sar_bit != '0) begin
                                code_pending[9:4] <= fine_kept | (6'd1 << (sar_bit - 3'd1));
                                sar_bit <= sar_bit - 3'd1;
                                load_pending <= 1'b1;
                                measure_go <= 1'b1;
                            end else begin
                                band_step <= (coarse_found != 7'd127) ? 6'd63 - fine_kept : fine_kept;
                                calibrated <= 1'b1;
                                state <= ACQUIRE;
                                acquisition_index <= '0;
                                stepped <= 1'b0;
                                confirmed <= 1'b0;
                                timer <= cold_follow;
                                collected <= '0;
                                slow_sum <= '0;
                                quick <= 1'b0;
                                captured <= 1'b0;
                                slipped <= 1'b0;
                                coarse_pending <= coarse_found;
                                code_pending <= {fine_found, 4'd0};
                                load_pending <= 1'b1;
                            end
                        end

                    ACQUIRE: begin
                        // the follow of a step counts from the edge that applies its code
                        if (deciding && lane_changes != '0) begin
                            slip_timer <= slip_follow;
                            slipped <= 1'b1;
                            slip_sign <= slow_bits[1];
                            collected <= '0;
                            slow_sum <= '0;
                            if (timer != '0 && !load_pending)
                                timer <= timer - 8'd1;
                        end else if (slipped) begin
                            if (slow_bits != {2{slip_sign}} || slip_timer == '0)
                                slipped <= 1'b0;
                            else
                                slip_timer <= slip_timer - 8'd1;
                            if (timer != '0 && !load_pending)
                                timer <= timer - 8'd1;
                        end else if (timer != '0) begin
                            if (!load_pending)
                                timer <= timer - 8'd1;
                        end else if (!vote_done) begin
                            captured <= 1'b1;
                            slipped <= 1'b0;
                            slow_sum <= vote;
                            collected <= collected + 2'd1;
                        end else if (first_unconfirmed) begin
                            // the first relock step waits for a second vote that agrees
                            captured <= 1'b1;
                            slipped <= 1'b0;
                            collected <= '0;
                            slow_sum <= '0;
                            confirmed <= 1'b1;
                            last_down <= vote_down;
                        end else begin
                            captured <= 1'b1;
                            slipped <= 1'b0;
                            collected <= '0;
                            slow_sum <= '0;
                            confirmed <= 1'b0;
                            if (!vote_held && !first_disputed) begin
                                coarse_pending <= coarse;
                                load_pending <= 1'b1;
                                if (searching)
                                    code_pending <= move(code, vote_down, HALF_UNIT);
                                else
                                    code_pending <= move(code, vote_down, {2'b0, step_units, 4'd0});
                                // a step on the last cycle of a lock window counts in the next
                                if (detect && vote_down)
                                    downs <= window_end ? 3'd1 : (downs != 3'd7) ? downs + 3'd1 : downs;
                                if (detect && !vote_down)
                                    ups <= window_end ? 3'd1 : (ups != 3'd7) ? ups + 3'd1 : ups;
                                if (!searching && step_units > 4'd1)
                                    leapt <= 1'b1;
                                stepped <= 1'b1;
                                last_down <= vote_down;
                            end
                            if (!searching)
                                acquisition_index <= acquisition_index + 3'd1;
                            if (searching || (quick && (vote_held || first_disputed)))
                                timer <= {4'b0, follow};
                            else if (quick)
                                timer <= quick_follow;
                            else
                                timer <= (acquisition_index + 3'd1 < 3'(SAR_STEPS))
                                         ? cold_follow
                                         : {4'b0, follow};
                        end

                        // Lock detection and the loss window run from the start, so that a
                        // tank that slips too often to finish a vote still goes back to band
                        // search.
                        if (!detect) begin
                            detect <= 1'b1;
                            lock_timer <= 8'd16 << window_exponent;
                            loss_timer <= 11'd128 << window_exponent;
                            changes <= '0;
                            ups <= '0;
                            downs <= '0;
                            leapt <= 1'b0;
                        end

                        // The residue counts as balanced when the steps that it decides cancel
                        // over the window, because a tank held near a code leaves a one-sided
                        // residue between steps. A window with a step of more than a unit is
                        // still searching.
                        if (detect && captured && lock_timer == 8'd1 && !leapt
                            && changes + {2'b0, lane_changes} == 5'd0
                            && distance({14'b0, ups}, {14'b0, downs}) <= {13'b0, balance}) begin
                            state <= TRACK;
                            lock_held <= 1'b1;
                            pol_latched <= pol[1];
                            band_searches <= '0;
                        end else if (detect && loss_timer == 11'd1) begin
                            detect <= 1'b0;
                            if (band_searches == 2'd2) begin
                                state <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                // the codes are searched again, so a standby in between must not
                                // relock from them
                                state <= WAKE;
                                resume <= 1'b0;
                                calibrated <= 1'b0;
                                timer <= '0;
                            end
                        end else if (detect)
                            loss_timer <= loss_timer - 11'd1;

                        // the hop moves the tank, so the vote restarts after a follow
                        if (at_end && !load_pending && (hop_up || hop_down)) begin
                            coarse_pending <= hop_up ? coarse + 7'd1 : coarse - 7'd1;
                            code_pending <= move(code, hop_up, {band_step, 4'd0});
                            load_pending <= 1'b1;
                            timer <= {4'b0, follow};
                            collected <= '0;
                            slow_sum <= '0;
                        end
                    end

                    TRACK:
                        if ((lost_sync && !lost_last)
                            || (lock_timer == 8'd1
                                && changes + {2'b0, lane_changes} > {3'b0, change_limit})) begin
                            state <= ACQUIRE;
                            lock_held <= 1'b0;
                            detect <= 1'b0;
                            acquisition_index <= '0;
                            stepped <= 1'b0;
                            confirmed <= 1'b0;
                            timer <= cold_follow;
                            collected <= '0;
                            slow_sum <= '0;
                            quick <= 1'b0;
                            captured <= 1'b0;
                            slipped <= 1'b0;
                            if (loss_count != 8'hff)
                                loss_count <= loss_count + 8'd1;
                        end else if (at_end && !load_pending && (hop_up || hop_down)) begin
                            coarse_pending <= hop_up ? coarse + 7'd1 : coarse - 7'd1;
                            code_pending <= move(code, hop_up, {band_step, 4'd0});
                            load_pending <= 1'b1;
                        end

                    ENTER:
                        if (timer != '0)
                            timer <= timer - 8'd1;
                        else begin
                            state <= SLEEP;
                            standby_ack <= 1'b1;
                            dormant <= resume && started && !cal_fail;
                        end

                    SLEEP:
                        if (!request) begin
                            standby_ack <= 1'b0;
                            if (cal_fail)
                                state <= FAIL;
                            else if (!started)
                                state <= OFF;
                            else if (resume) begin
                                // the oscillator has run since the pin fell, so relock begins
                                // with the capture
                                state <= ACQUIRE;
                                acquisition_index <= '0;
                                stepped <= 1'b0;
                                confirmed <= 1'b0;
                                timer <= cold_follow;
                                collected <= '0;
                                slow_sum <= '0;
                                quick <= 1'b1;
                                captured <= 1'b0;
                                slipped <= 1'b0;
                            end else begin
                                state <= WAKE;
                                timer <= 8'(WAKE_CYCLES - 1);
                            end
                        end

                    FORCED:
                        if (!force_bit) begin
                            state <= ACQUIRE;
                            calibrated <= 1'b1;
                            acquisition_index <= '0;
                            stepped <= 1'b0;
                            confirmed <= 1'b0;
                            timer <= cold_follow;
                            collected <= '0;
                            slow_sum <= '0;
                            quick <= 1'b0;
                            captured <= 1'b0;
                            slipped <= 1'b0;
                        end else if (reg_we && (reg_addr == 4'd2 || reg_addr == 4'd3)) begin
                            // a write on the cycle after another must build on its pending codes
                            coarse_pending <= (reg_addr == 4'd2) ? reg_wdata[6:0]
                                              : load_pending ? coarse_pending : coarse;
                            code_pending <= (reg_addr == 4'd3) ? {reg_wdata[5:0], 4'd0}
                                            : load_pending ? code_pending : code;
                            load_pending <= 1'b1;
                        end

                    default:
                        state <= OFF;
                endcase
        end

    // tracking gear
    assign gear_enable = (state == TRACK || (state == FORCED && track_bit)) && !load_pending;
    assign gear_pol = (state == TRACK) ? {2{pol_latched}} : pol;

    tracking_loop gear (
        .clk(clk_half),
        .rst_n(rst_half_n),
        .res,
        .pol(gear_pol),
        .enable(gear_enable),
        .load(load_pending),
        .preset_fine(code_pending[9:4]),
        .preset_frac(code_pending[3:0]),
        .run_length,
        .fine,
        .dither,
        .code
    );

    // register block
    always_ff @(posedge clk_half or negedge rst_half_n)
        if (!rst_half_n) begin
            start <= 1'b0;
            standby_bit <= 1'b0;
            force_bit <= 1'b0;
            track_bit <= 1'b0;
            keep_bit <= 1'b0;
            follow <= 4'd4;
            run_length <= 4'd4;
            window_exponent <= 2'd1;
            change_limit <= 2'd2;
            balance <= 4'd1;
            band_exponent <= 4'd11;
            fine_exponent <= 4'd13;
            follow_refused <= 1'b0;
        end else begin
            start <= reg_we && reg_addr == 4'd0 && reg_wdata[0];
            if (reg_we && reg_addr == 4'd9 && reg_wdata[0])
                follow_refused <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    4'd0: {keep_bit, track_bit, force_bit, standby_bit} <= reg_wdata[4:1];
                    // a follow of zero would decide every step on bits of the old code
                    4'd4:
                        if (reg_wdata[3:0] == 4'd0)
                            follow_refused <= 1'b1;
                        else
                            {run_length, follow} <= reg_wdata;
                    4'd5: {balance, change_limit, window_exponent} <= reg_wdata;
                    4'd7: {fine_exponent, band_exponent} <= reg_wdata;
                    default: ;
                endcase
        end

    always_comb
        case (reg_addr)
            4'd0: reg_rdata = {3'b0, keep_bit, track_bit, force_bit, standby_bit, 1'b0};
            4'd1: reg_rdata = {state, pol_latched, ref_lost_seen, cal_fail, lock};
            4'd2: reg_rdata = {1'b0, coarse};
            4'd3: reg_rdata = {2'b0, fine_units};
            4'd4: reg_rdata = {run_length, follow};
            4'd5: reg_rdata = {balance, change_limit, window_exponent};
            4'd6: reg_rdata = {2'b0, band_step};
            4'd7: reg_rdata = {fine_exponent, band_exponent};
            4'd8: reg_rdata = loss_count;
            4'd9: reg_rdata = {6'b0, start_refused, follow_refused};
            default: reg_rdata = 8'd0;
        endcase

    // Lock is a flop of its own, cleared at once by the watchdog. Both clears
    // come from flops, and their AND only drives the asynchronous clear, so a
    // glitch on it can only clear. The watchdog releases lost only after the
    // sequencer has dropped lock_held, so the flop leaves the clear with a 0
    // at its input.
    logic lock_clear_n;

    assign lock_clear_n = rst_half_n & ~lost;

    always_ff @(posedge clk_half or negedge lock_clear_n)
        if (!lock_clear_n)
            lock <= 1'b0;
        else
            lock <= lock_held;

    assign ref_lost = ref_lost_seen | lost;

    // enables
    // They are registered because en_div also arms the watchdog through a
    // synchroniser. Standby entry waits two cycles, so they are off before the
    // acknowledge stops clk_half.
    logic running, counting, sharing, waking, en_osc_held;

    assign running = state == WAKE || state == BAND || state == FINE || state == STEP
                     || state == ACQUIRE || state == TRACK || state == FORCED;
    assign counting = running && state != WAKE;
    assign sharing = counting && state != STEP;
    assign waking = state == SLEEP && !request && dormant;

    always_ff @(posedge clk_half or negedge rst_half_n)
        if (!rst_half_n)
            {en_osc_held, en_div, en_buf, en_pulse, en_comp, en_share} <= '0;
        else
            {en_osc_held, en_div, en_buf, en_pulse, en_comp, en_share}
                <= {running || waking, running, running, counting, counting, sharing};

    // A loop that resumes by relock starts its oscillator as soon as the pin
    // falls, with the squarer and the bias, rather than after the squarer's
    // restart and the synchroniser. The held enable rises on the exit edge
    // and dormant falls one edge later, so the two overlap.
    assign en_osc = en_osc_held | (dormant & ~standby & ~standby_bit);

    assign en_squarer = ~(standby_ack & standby);
    assign bias_low_power = standby_ack & (standby | standby_bit);

endmodule
