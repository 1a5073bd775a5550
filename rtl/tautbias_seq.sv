// Power sequencer of the tautbias current sink. After PD is released it turns
// on the bias, the OTA and the output drive in that order and raises READY
// once the current has settled, and on PD the enables fall in reverse order
// one cycle apart, always through OFF before a new wake. A kill latch drops
// EN_DRIVE, EN_OTA and READY the moment PD rises and holds them down until
// OFF, so a PD pulse of any length forces the whole shutdown and a fresh wake.
// With STANDBY set when the wake starts, PD instead parks the part warm with
// its enables up and PARK steering the current away, and a release brings
// READY back RESUME_CYCLES after the release is seen.

`timescale 1ns / 1ps

// Step lengths in cycles of the 155.52 MHz clock (6.43 ns), each at least 1.
// The OTA is enabled one cycle after the bias, because it takes about 40 ns
// to come up and the sink already lets its gates rise at EN_OTA, with VPASS
// held until EN_DRIVE. From a settled OFF, EN_BIAS rises 2 to 3 cycles after
// PD falls, depending on where the release falls in the cycle, and the wake
// moves with it, so READY is counted in whole cycles from EN_DRIVE and its
// margin over the wake does not depend on that phase. READY_CYCLES puts READY
// about three cycles after the slowest wake measured (170.3 ns from release,
// first wake at slow transistors, 85 C and 3.0 V with OUT settled at 0.35 V,
// TRIM 22, headroom bench, extracted sink and OTA, margin 4.0 ns at 17
// cycles). It must be set again from the ready_margin_ns of the burst and
// headroom benches whenever the wake or BIAS_CYCLES and OTA_CYCLES change.
module tautbias_seq #(
    parameter int BIAS_CYCLES   = 1,    // EN_BIAS to EN_OTA
    parameter int OTA_CYCLES    = 6,    // EN_OTA to EN_DRIVE
    parameter int READY_CYCLES  = 20,   // EN_DRIVE to READY
    parameter int RESUME_CYCLES = 4     // RESUME to READY
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       STANDBY,
    input  logic [5:0] CODE,
    input  logic [4:0] TRIM,
    output logic       EN_BIAS,
    output logic       EN_OTA,
    output logic       EN_DRIVE,
    output logic [5:0] CODE_Q,
    output logic [4:0] TRIM_Q,
    output logic       READY,
    output logic       SB_ON,
    output logic       PARK
);

    localparam int LONGER_ENABLE = (BIAS_CYCLES > OTA_CYCLES) ? BIAS_CYCLES : OTA_CYCLES;
    localparam int LONGER_HOLD   = (READY_CYCLES > RESUME_CYCLES) ? READY_CYCLES : RESUME_CYCLES;
    localparam int LONGEST       = (LONGER_ENABLE > LONGER_HOLD) ? LONGER_ENABLE : LONGER_HOLD;
    localparam int COUNT_BITS    = $clog2(LONGEST + 1);

    if (BIAS_CYCLES < 1 || OTA_CYCLES < 1 || READY_CYCLES < 1 || RESUME_CYCLES < 1) begin : bad_count
        $error("tautbias_seq: every step count must be at least 1");
    end

    // state encoding
    localparam logic [3:0] OFF        = 4'd0;
    localparam logic [3:0] BIAS       = 4'd1;
    localparam logic [3:0] OTA        = 4'd2;
    localparam logic [3:0] DRIVE      = 4'd3;
    localparam logic [3:0] LIVE       = 4'd4;
    localparam logic [3:0] DROP_DRIVE = 4'd5;
    localparam logic [3:0] DROP_OTA   = 4'd6;
    localparam logic [3:0] PARKED     = 4'd7;
    localparam logic [3:0] RESUME     = 4'd8;

    logic                  kill;
    logic                  kill_set;
    logic                  kill_next;
    logic                  kill_meta;
    logic                  kill_sync;
    logic                  pd_meta;
    logic                  pd_sync;
    logic                  sb_meta;
    logic                  sb_sync;
    logic                  sb_arm;
    logic                  park_hold;
    logic [3:0]            state;
    logic [3:0]            state_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic                  bias_next;
    logic                  bias_on;
    logic                  ota_on;
    logic                  drive_on;
    logic                  ready_on;

    // kill latch
    // The set is asynchronous so that the drive falls within the cycle in
    // which PD rises. The clear waits for a clock edge in OFF, so even a pulse
    // between two edges runs the whole shutdown. Standby mode masks the set.
    // A release close to an edge in OFF can leave kill metastable for a
    // moment, which is harmless because there it gates only enables that are
    // already low and kill_next does not look at it.
    assign kill_set  = (PD && !sb_arm) || !RST_N;
    assign kill_next = kill_set || (kill && state != OFF);

    always_ff @(posedge CLK or posedge kill_set) begin
        if (kill_set)
            kill <= 1'b1;
        else if (state == OFF)
            kill <= 1'b0;
    end

    // synchronisers
    // The wake and shutdown stages take the value the kill latch holds after
    // each edge. In OFF that is PD itself, so a release reaches BIAS as soon
    // as it did before the latch, while a short pulse elsewhere is held until
    // OFF. The first stages of all three sample asynchronous inputs.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            kill_meta <= 1'b1;
            kill_sync <= 1'b1;
            pd_meta   <= 1'b1;
            pd_sync   <= 1'b1;
            sb_meta   <= 1'b1;
            sb_sync   <= 1'b1;
        end else begin
            kill_meta <= kill_next;
            kill_sync <= kill_meta;
            pd_meta   <= PD;
            pd_sync   <= pd_meta;
            sb_meta   <= STANDBY;
            sb_sync   <= sb_meta;
        end
    end

    // next state
    always_comb begin
        state_next = state;
        count_next = 1;
        case (state)
            // After a shutdown from PARKED the kill latch has not seen PD, so
            // the wake also waits for pd_sync.
            OFF: begin
                if (!kill_sync && !pd_sync)
                    state_next = BIAS;
            end
            BIAS: begin
                if (kill_sync || pd_sync)
                    state_next = OFF;
                else if (count == BIAS_CYCLES)
                    state_next = OTA;
                else
                    count_next = count + 1'b1;
            end
            OTA: begin
                if (kill_sync || pd_sync)
                    state_next = DROP_OTA;
                else if (count == OTA_CYCLES)
                    state_next = DRIVE;
                else
                    count_next = count + 1'b1;
            end
            DRIVE: begin
                if (kill_sync || pd_sync)
                    state_next = DROP_DRIVE;
                else if (count == READY_CYCLES)
                    state_next = LIVE;
                else
                    count_next = count + 1'b1;
            end
            LIVE: begin
                if (kill_sync || (pd_sync && !sb_arm))
                    state_next = DROP_DRIVE;
                else if (pd_sync)
                    state_next = PARKED;
            end
            PARKED: begin
                if (kill_sync || (pd_sync && !sb_sync))
                    state_next = DROP_DRIVE;
                else if (!pd_sync)
                    state_next = RESUME;
            end
            RESUME: begin
                if (kill_sync)
                    state_next = DROP_DRIVE;
                else if (pd_sync)
                    state_next = PARKED;
                else if (count == RESUME_CYCLES)
                    state_next = LIVE;
                else
                    count_next = count + 1'b1;
            end
            // PD is not looked at again until the shutdown has reached OFF
            DROP_DRIVE: state_next = DROP_OTA;
            DROP_OTA:   state_next = OFF;
            default:    state_next = OFF;
        endcase
    end

    assign bias_next = (state_next != OFF);

    // state and registered outputs
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state     <= OFF;
            count     <= '0;
            sb_arm    <= 1'b0;
            park_hold <= 1'b0;
            bias_on   <= 1'b0;
            ota_on    <= 1'b0;
            drive_on  <= 1'b0;
            ready_on  <= 1'b0;
            CODE_Q    <= 6'd0;
            TRIM_Q    <= 5'd0;
        end else begin
            state <= state_next;
            count <= count_next;

            if (state_next == OFF)
                sb_arm <= 1'b0;
            else if (state == OFF)
                sb_arm <= sb_sync;
            else if (state == LIVE && !sb_sync && !pd_sync)
                sb_arm <= 1'b0;

            park_hold <= (state_next == DROP_DRIVE || state_next == DROP_OTA)
                      && (state == PARKED || park_hold);

            bias_on  <= bias_next;
            ota_on   <= (state_next == OTA) || (state_next == DRIVE)
                     || (state_next == LIVE) || (state_next == DROP_DRIVE)
                     || (state_next == PARKED) || (state_next == RESUME);
            drive_on <= (state_next == DRIVE) || (state_next == LIVE)
                     || (state_next == PARKED) || (state_next == RESUME);
            ready_on <= (state_next == LIVE);
            CODE_Q   <= bias_next ? CODE : 6'd0;
            TRIM_Q   <= bias_next ? TRIM : 5'd0;
        end
    end

    // outputs
    // PARK follows the PD pin in both directions without waiting for a clock,
    // and park_hold keeps it up through a shutdown from PARKED until the drive
    // is off.
    assign PARK     = sb_arm && (PD || park_hold);
    assign SB_ON    = sb_arm;
    assign EN_BIAS  = bias_on;
    assign EN_OTA   = ota_on && !kill;
    assign EN_DRIVE = drive_on && !kill;
    assign READY    = ready_on && !kill && !PARK;

endmodule
