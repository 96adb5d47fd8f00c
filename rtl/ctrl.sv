// NITKA control logic

module ctrl #(
    parameter int BIAS_CYCLES = 800,
    parameter int START_CYCLES = 16,
    parameter int WAKE_CYCLES = 16,
    parameter int SETTLE_CYCLES = 32,
    parameter int SEARCH_WINDOW = 512,
    parameter int NEAR_WINDOW = 2048,
    parameter int BRACKET_SLACK = 4,
    parameter int GAIN_WINDOW = 4096,
    parameter int LOCK_WINDOW = 256,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOCKING_TIMEOUT = 64,
    parameter int STOP_CYCLES = 32,
    parameter int WAKE_CLOCK_CYCLES = 150,
    parameter int GAIN_TARGET_DEFAULT = 1037,
    parameter int ICP_DEFAULT = 7,
    parameter int BAND_DEFAULT = 16
) (
    input  logic       clk100,
    input  logic       rst_n,
    input  logic       fb100,
    input  logic       standby_req,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [4:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic [4:0] band,
    output logic [3:0] icp,
    output logic       nsel,
    output logic [1:0] preset,
    output logic       pump_en,
    output logic       hold,
    output logic       vco_en,
    output logic       div_run,
    output logic       out_en,
    output logic       lock,
    output logic       cal_fail,
    output logic       clk_valid,
    output logic       bias_en
);

    typedef enum logic [3:0] {
        RESET   = 4'd0,
        BIAS    = 4'd1,
        START   = 4'd2,
        SEARCH  = 4'd3,
        GAIN    = 4'd4,
        CLOSE   = 4'd5,
        LOCKING = 4'd6,
        LOCKED  = 4'd7,
        STANDBY = 4'd8,
        WAKE    = 4'd9,
        FAIL    = 4'd10
    } state_t;

    typedef enum logic [1:0] {
        SEARCH_COARSE = 2'd0,
        SEARCH_FAST   = 2'd1,
        SEARCH_SLOW   = 2'd2
    } search_step_t;

    typedef enum logic [1:0] {
        GAIN_LOW    = 2'd0,
        GAIN_HIGH   = 2'd1,
        GAIN_PICK   = 2'd2,
        GAIN_RETURN = 2'd3
    } gain_step_t;

    localparam logic [1:0] PRESET_FREE = 2'b00;
    localparam logic [1:0] PRESET_VMID = 2'b01;
    localparam logic [1:0] PRESET_VLO  = 2'b10;
    localparam logic [1:0] PRESET_VHI  = 2'b11;

    localparam logic [4:0] ADDR_CONFIG        = 5'h00;
    localparam logic [4:0] ADDR_BAND_OVERRIDE = 5'h01;
    localparam logic [4:0] ADDR_ICP_MANUAL    = 5'h02;
    localparam logic [4:0] ADDR_TARGET_LOW    = 5'h03;
    localparam logic [4:0] ADDR_TARGET_HIGH   = 5'h04;
    localparam logic [4:0] ADDR_STATUS        = 5'h05;
    localparam logic [4:0] ADDR_ERRORS        = 5'h06;
    localparam logic [4:0] ADDR_BAND          = 5'h07;
    localparam logic [4:0] ADDR_ICP           = 5'h08;
    localparam logic [4:0] ADDR_COUNT_LOW     = 5'h09;
    localparam logic [4:0] ADDR_COUNT_HIGH    = 5'h0a;

    localparam logic [12:0] SETTLE_LAST = 13'(SETTLE_CYCLES - 1);
    localparam logic [11:0] SEARCH_TARGET = 12'(SEARCH_WINDOW);
    localparam logic [11:0] NEAR_TARGET = 12'(NEAR_WINDOW);
    localparam logic [15:0] LOCK_TARGET = 16'(LOCK_WINDOW);

    state_t       state, state_next;
    search_step_t search_step;
    gain_step_t   gain_step;
    logic [12:0]  step_timer;

    // register fields, decoded below
    logic        nsel_reg;
    logic        gain_enable;
    logic        override_enable;
    logic [4:0]  band_override;
    logic [3:0]  icp_manual;
    logic [11:0] gain_target;
    logic        refused_write;
    logic        reserved_write;
    logic [3:0]  count_high_latch;
    logic        restart;

    // reset and synchronisers

    // release reset through two flops
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk100 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // synchronise the standby request
    logic [1:0] standby_sync;
    logic       standby;

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) standby_sync <= 2'b00;
        else          standby_sync <= {standby_sync[0], standby_req};

    assign standby = standby_sync[1];

    // feedback count

    // count fb100 in Gray code in its own domain
    // The counter is reset by rst_n itself. Its release is safe because div_run is low in RESET,
    // which holds fb100 low at DIV2.
    logic [11:0] fb_binary;
    logic [11:0] fb_gray;
    logic [11:0] fb_binary_next;

    assign fb_binary_next = fb_binary + 12'd1;

    always_ff @(posedge fb100 or negedge rst_n)
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray <= fb_binary_next ^ (fb_binary_next >> 1);
        end

    // bring the Gray count into clk100
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;
    logic [11:0] fb_count;

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end

    for (genvar bit_index = 0; bit_index < 12; bit_index++) begin : gray_to_binary
        assign fb_count[bit_index] = ^(gray_sync >> bit_index);
    end

    // flag a feedback clock that stopped while the divider runs
    logic [11:0] count_previous;
    logic [5:0]  still_cycles;
    logic        fb_stopped;

    assign fb_stopped = still_cycles == 6'(STOP_CYCLES);

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            count_previous <= '0;
            still_cycles <= '0;
        end else begin
            count_previous <= fb_count;
            if (!div_run || fb_count != count_previous) still_cycles <= '0;
            else if (!fb_stopped) still_cycles <= still_cycles + 6'd1;
        end

    // windows

    // time the windows of SEARCH and GAIN
    // Each of these windows starts after SETTLE_CYCLES, so that the band, the preset or the divider
    // has settled, and spans exactly its length between two samples of the count.
    logic        measuring;
    logic [12:0] window_length;
    logic        window_open;
    logic        window_close;
    logic        lock_window_close;
    logic [11:0] window_start;
    logic [11:0] window_count;
    logic [11:0] last_count;

    always_comb begin
        measuring = 1'b0;
        window_length = 13'(SEARCH_WINDOW);
        if (state == SEARCH && !override_enable) begin
            measuring = 1'b1;
            if (search_step != SEARCH_COARSE) window_length = 13'(NEAR_WINDOW);
        end
        if (state == GAIN && (gain_step == GAIN_LOW || gain_step == GAIN_HIGH)) begin
            measuring = 1'b1;
            window_length = 13'(GAIN_WINDOW);
        end
    end

    assign window_open = measuring && step_timer == SETTLE_LAST;
    assign window_close = measuring && step_timer == SETTLE_LAST + window_length;
    assign lock_window_close = (state == LOCKING || state == LOCKED) && step_timer == 13'(LOCK_WINDOW - 1);
    assign window_count = fb_count - window_start;

    // sample the count at each window edge
    // The lock windows follow each other without a gap, so that no fb100 edge is lost between them.
    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            window_start <= '0;
            last_count <= '0;
        end else begin
            if (window_open || lock_window_close || (state_next == LOCKING && state != LOCKING))
                window_start <= fb_count;
            if (window_close || lock_window_close)
                last_count <= window_count;
        end

    // band search

    logic [2:0]  search_bit;
    logic [4:0]  search_code;
    logic [4:0]  coarse_code;
    logic [4:0]  band_code;
    logic [11:0] count_fast;
    logic [11:0] distance_fast;
    logic [11:0] distance_slow;
    logic        bracketed;
    logic        search_failed;
    logic        search_done;

    // keep the trial bit while its band still runs fast
    assign coarse_code = window_count > SEARCH_TARGET ? band_code : search_code;

    // judge the two bands either side of the target
    assign bracketed = count_fast + 12'(BRACKET_SLACK) >= NEAR_TARGET
                       && window_count <= NEAR_TARGET + 12'(BRACKET_SLACK);
    assign distance_fast = count_fast >= NEAR_TARGET ? count_fast - NEAR_TARGET : NEAR_TARGET - count_fast;
    assign distance_slow = window_count >= NEAR_TARGET ? window_count - NEAR_TARGET : NEAR_TARGET - window_count;

    assign search_failed = state == SEARCH && window_close
                           && ((search_step == SEARCH_COARSE && search_bit == 3'd0 && coarse_code == 5'd31)
                               || (search_step == SEARCH_SLOW && !bracketed));
    assign search_done = state == SEARCH
                         && (override_enable || (window_close && search_step == SEARCH_SLOW && bracketed));

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            search_step <= SEARCH_COARSE;
            search_bit <= 3'd4;
            search_code <= '0;
            band_code <= 5'(BAND_DEFAULT);
            count_fast <= '0;
        end else if (state_next == SEARCH && state != SEARCH) begin
            // start from the middle band, or take the override
            search_step <= SEARCH_COARSE;
            search_bit <= 3'd4;
            search_code <= '0;
            band_code <= override_enable ? band_override : 5'b10000;
        end else if (state == SEARCH && window_close) begin
            case (search_step)
                SEARCH_COARSE: begin
                    search_code <= coarse_code;
                    if (search_bit != 3'd0) begin
                        search_bit <= search_bit - 3'd1;
                        band_code <= coarse_code | (5'd1 << (search_bit - 3'd1));
                    end else begin
                        band_code <= coarse_code;
                        search_step <= SEARCH_FAST;
                    end
                end
                SEARCH_FAST: begin
                    count_fast <= window_count;
                    band_code <= search_code + 5'd1;
                    search_step <= SEARCH_SLOW;
                end
                default: begin
                    // keep the nearer band, the faster one on a tie
                    if (!(distance_slow < distance_fast)) band_code <= search_code;
                end
            endcase
        end

    // gain calibration

    logic [11:0] count_low;
    logic [11:0] gain_count;
    logic [11:0] gain_difference;
    logic [3:0]  icp_candidate;
    logic [16:0] product;
    logic [16:0] product_error;
    logic [16:0] best_error;
    logic [3:0]  icp_best;
    logic [3:0]  icp_code;
    logic        gain_done;

    // try every icp code in turn, one a cycle, adding the count difference to the product each time
    assign gain_difference = window_count - count_low;
    assign icp_candidate = step_timer[3:0];
    assign product_error = product >= 17'(gain_target) ? product - 17'(gain_target)
                                                       : 17'(gain_target) - product;
    assign gain_done = state == GAIN && gain_step == GAIN_RETURN && step_timer == SETTLE_LAST;

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            gain_step <= GAIN_LOW;
            count_low <= '0;
            gain_count <= '0;
            product <= '0;
            best_error <= '0;
            icp_best <= 4'(ICP_DEFAULT);
            icp_code <= 4'(ICP_DEFAULT);
        end else if (state_next == GAIN && state != GAIN) begin
            gain_step <= GAIN_LOW;
        end else if (state == GAIN) begin
            case (gain_step)
                GAIN_LOW:
                    if (window_close) begin
                        count_low <= window_count;
                        gain_step <= GAIN_HIGH;
                    end
                GAIN_HIGH:
                    if (window_close) begin
                        gain_count <= gain_difference;
                        product <= {2'b00, gain_difference, 3'b000} + {4'b0000, gain_difference, 1'b0};
                        gain_step <= GAIN_PICK;
                    end
                GAIN_PICK: begin
                    product <= product + 17'(gain_count);
                    // keep the lower code on a tie
                    if (step_timer == 13'd0 || product_error < best_error) begin
                        best_error <= product_error;
                        icp_best <= icp_candidate;
                    end
                    if (step_timer == 13'd15) gain_step <= GAIN_RETURN;
                end
                default:
                    if (gain_done) icp_code <= icp_best;
            endcase
        end else if (state == SEARCH && state_next == CLOSE) begin
            // take the register's code when gain calibration is off
            icp_code <= icp_manual;
        end

    // lock detection

    logic signed [15:0] phase_count;
    logic signed [15:0] phase_next;
    logic signed [15:0] phase_reference;
    logic signed [15:0] lock_phase;
    logic signed [15:0] steady_drift;
    logic signed [15:0] lock_drift;
    logic [2:0]         steady_windows;
    logic [6:0]         locking_windows;
    logic               discard_window;
    logic               steady;
    logic               lock_found;
    logic               locking_timeout;
    logic               lock_lost;

    // add each window's count less its length to the running phase count
    assign phase_next = phase_count + $signed({4'b0000, window_count}) - $signed(LOCK_TARGET);
    assign steady_drift = phase_next - phase_reference;
    assign lock_drift = phase_next - lock_phase;
    assign steady = steady_drift >= -16'sd1 && steady_drift <= 16'sd1;

    assign lock_found = state == LOCKING && lock_window_close && !discard_window && steady
                        && steady_windows == 3'(LOCK_WINDOWS - 1);
    assign locking_timeout = state == LOCKING && lock_window_close && !discard_window && !lock_found
                             && locking_windows == 7'(LOCKING_TIMEOUT - 1);
    assign lock_lost = state == LOCKED && lock_window_close && (lock_drift > 16'sd2 || lock_drift < -16'sd2);

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            phase_count <= '0;
            phase_reference <= '0;
            lock_phase <= '0;
            steady_windows <= '0;
            locking_windows <= '0;
            discard_window <= 1'b0;
        end else if (state_next == LOCKING && state != LOCKING) begin
            // start the running count afresh, and drop the first window after a wake
            phase_count <= '0;
            phase_reference <= '0;
            steady_windows <= '0;
            locking_windows <= '0;
            discard_window <= state == WAKE;
        end else if (lock_window_close) begin
            if (discard_window) begin
                discard_window <= 1'b0;
            end else begin
                phase_count <= phase_next;
                if (state == LOCKING) begin
                    locking_windows <= locking_windows + 7'd1;
                    if (steady) begin
                        steady_windows <= steady_windows + 3'd1;
                    end else begin
                        phase_reference <= phase_next;
                        steady_windows <= '0;
                    end
                    if (lock_found) lock_phase <= phase_next;
                end
            end
        end

    // sequencer

    always_comb begin
        state_next = state;
        case (state)
            RESET:
                state_next = BIAS;
            BIAS:
                if (step_timer == 13'(BIAS_CYCLES - 1)) state_next = START;
            START:
                if (step_timer == 13'(START_CYCLES - 1)) state_next = SEARCH;
            SEARCH:
                if (fb_stopped || search_failed) state_next = FAIL;
                else if (search_done && gain_enable) state_next = GAIN;
                else if (search_done) state_next = CLOSE;
            GAIN:
                if (fb_stopped) state_next = FAIL;
                else if (gain_done) state_next = CLOSE;
            CLOSE:
                state_next = LOCKING;
            LOCKING:
                if (fb_stopped || restart || locking_timeout) state_next = START;
                else if (lock_found) state_next = LOCKED;
            LOCKED:
                if (fb_stopped || lock_lost || restart) state_next = START;
                else if (standby) state_next = STANDBY;
            STANDBY:
                if (!standby) state_next = WAKE;
            WAKE:
                if (step_timer == 13'(WAKE_CYCLES - 1)) state_next = LOCKING;
            FAIL:
                if (restart) state_next = START;
            default:
                state_next = RESET;
        endcase
    end

    // restart the step timer at each state, step and window
    logic step_end;

    assign step_end = state_next != state || window_close || lock_window_close
                      || (state == GAIN && gain_step == GAIN_PICK && step_timer == 13'd15);

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            state <= RESET;
            step_timer <= '0;
        end else begin
            state <= state_next;
            step_timer <= step_end ? 13'd0 : step_timer + 13'd1;
        end

    // count the cycles since the synchronised fall of standby_req
    // The count starts at 1 as WAKE is entered, because the fall reached the synchroniser's output one
    // edge earlier, and out_en is due WAKE_CLOCK_CYCLES edges after that one.
    logic [7:0] wake_timer;
    logic       after_wake;
    logic       wake_clock_due;

    assign wake_clock_due = after_wake && wake_timer == 8'(WAKE_CLOCK_CYCLES - 1);

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            wake_timer <= '0;
            after_wake <= 1'b0;
        end else if (state_next == WAKE && state != WAKE) begin
            wake_timer <= 8'd1;
            after_wake <= 1'b1;
        end else if (state_next != WAKE && state_next != LOCKING && state_next != LOCKED) begin
            after_wake <= 1'b0;
        end else if (after_wake && wake_timer != 8'hff) begin
            wake_timer <= wake_timer + 8'd1;
        end

    // analog controls

    // register every control from the next state, so that no decode glitch reaches the analog
    logic [1:0] preset_code;
    logic       core_clock_on;

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            bias_en <= 1'b0;
            vco_en <= 1'b0;
            div_run <= 1'b0;
            pump_en <= 1'b0;
            hold <= 1'b1;
            preset_code <= PRESET_FREE;
            lock <= 1'b0;
            cal_fail <= 1'b0;
            core_clock_on <= 1'b0;
        end else begin
            bias_en <= state_next != RESET;
            div_run <= state_next == SEARCH || state_next == GAIN || state_next == LOCKING || state_next == LOCKED;
            pump_en <= state_next == LOCKING || state_next == LOCKED;
            hold <= !(state_next == CLOSE || state_next == LOCKING || state_next == LOCKED);
            lock <= state_next == LOCKED;
            cal_fail <= state_next == FAIL;

            // keep the oscillator on for one cycle of STANDBY, after the core clock has stopped
            case (state_next)
                RESET, BIAS, FAIL: vco_en <= 1'b0;
                STANDBY:           vco_en <= state == LOCKED;
                default:           vco_en <= 1'b1;
            endcase

            // hold vint at vmid for the search, and at each end of its range for the gain count
            case (state_next)
                START, SEARCH: preset_code <= PRESET_VMID;
                GAIN:
                    if (state != GAIN)
                        preset_code <= PRESET_VLO;
                    else if (gain_step == GAIN_LOW && window_close)
                        preset_code <= PRESET_VHI;
                    else if (gain_step == GAIN_HIGH && window_close)
                        preset_code <= PRESET_VMID;
                default: preset_code <= PRESET_FREE;
            endcase

            // run the core clock once locked, or a fixed time after a wake
            // A standby request pending at lock keeps it off, because LOCKED then lasts a single cycle.
            case (state_next)
                LOCKED:        core_clock_on <= core_clock_on || !standby;
                WAKE, LOCKING: core_clock_on <= core_clock_on || wake_clock_due;
                default:       core_clock_on <= 1'b0;
            endcase
        end

    assign band = band_code;
    assign icp = icp_code;
    assign nsel = nsel_reg;
    assign preset = preset_code;
    assign out_en = core_clock_on;
    assign clk_valid = core_clock_on;

    // register block

    logic apb_write;
    logic apb_read;
    logic registers_busy;
    logic address_writable;
    logic write_accepted;

    assign pready = 1'b1;
    assign apb_write = psel && penable && pwrite;
    assign apb_read = psel && penable && !pwrite;

    // refuse every write while a calibration or a standby runs
    assign registers_busy = state == START || state == SEARCH || state == GAIN || state == CLOSE
                            || state == STANDBY || state == WAKE;
    assign address_writable = paddr == ADDR_CONFIG || paddr == ADDR_BAND_OVERRIDE || paddr == ADDR_ICP_MANUAL
                              || paddr == ADDR_TARGET_LOW || paddr == ADDR_TARGET_HIGH;
    assign write_accepted = apb_write && address_writable && !registers_busy;
    // restart on a new configuration, or on a new override band while the override is on
    assign restart = write_accepted && (paddr == ADDR_CONFIG || (paddr == ADDR_BAND_OVERRIDE && override_enable));

    always_ff @(posedge clk100 or negedge reset_n)
        if (!reset_n) begin
            nsel_reg <= 1'b0;
            gain_enable <= 1'b1;
            override_enable <= 1'b0;
            band_override <= 5'(BAND_DEFAULT);
            icp_manual <= 4'(ICP_DEFAULT);
            gain_target <= 12'(GAIN_TARGET_DEFAULT);
            refused_write <= 1'b0;
            reserved_write <= 1'b0;
            count_high_latch <= '0;
        end else begin
            if (write_accepted)
                case (paddr)
                    ADDR_CONFIG: {override_enable, gain_enable, nsel_reg} <= pwdata[2:0];
                    ADDR_BAND_OVERRIDE: band_override <= pwdata[4:0];
                    ADDR_ICP_MANUAL: icp_manual <= pwdata[3:0];
                    ADDR_TARGET_LOW: gain_target[7:0] <= pwdata;
                    default: gain_target[11:8] <= pwdata[3:0];
                endcase

            // flag refused writes until ERRORS is read
            if (apb_read && paddr == ADDR_ERRORS) begin
                refused_write <= 1'b0;
                reserved_write <= 1'b0;
            end else if (apb_write) begin
                if (!address_writable) reserved_write <= 1'b1;
                else if (registers_busy) refused_write <= 1'b1;
            end

            // latch the high count bits with the low ones
            if (apb_read && paddr == ADDR_COUNT_LOW) count_high_latch <= last_count[11:8];
        end

    // read back
    logic [7:0] target_low_byte;
    logic [3:0] target_high_bits;
    logic [7:0] count_low_byte;

    assign target_low_byte = gain_target[7:0];
    assign target_high_bits = gain_target[11:8];
    assign count_low_byte = last_count[7:0];

    always_comb begin
        prdata = 8'h00;
        if (psel && !pwrite)
            case (paddr)
                ADDR_CONFIG:        prdata = {5'b00000, override_enable, gain_enable, nsel_reg};
                ADDR_BAND_OVERRIDE: prdata = {3'b000, band_override};
                ADDR_ICP_MANUAL:    prdata = {4'b0000, icp_manual};
                ADDR_TARGET_LOW:    prdata = target_low_byte;
                ADDR_TARGET_HIGH:   prdata = {4'b0000, target_high_bits};
                ADDR_STATUS:        prdata = {state, refused_write || reserved_write, clk_valid, cal_fail, lock};
                ADDR_ERRORS:        prdata = {6'b000000, reserved_write, refused_write};
                ADDR_BAND:          prdata = {3'b000, band_code};
                ADDR_ICP:           prdata = {4'b0000, icp_code};
                ADDR_COUNT_LOW:     prdata = count_low_byte;
                ADDR_COUNT_HIGH:    prdata = {4'b0000, count_high_latch};
                default:            prdata = 8'h00;
            endcase
    end

endmodule
