// Power sequencer of the tautbias current sink. After PD is released it
// turns on the bias, then the OTA, then the output drive, holding each step
// for a set number of clock cycles, and raises READY once the output current
// has settled. On PD the enables fall in reverse order one cycle apart, and
// a shutdown once begun always runs through OFF before a new wake starts.

`timescale 1ns / 1ps

// Step lengths in cycles of the 155.52 MHz clock (6.43 ns), each at least 1.
// The OTA is enabled one cycle after the bias, because it takes about 40 ns
// to come up and the sink already lets its gates rise at EN_OTA, with VPASS
// held until EN_DRIVE. EN_BIAS rises 2 to 3 cycles after PD falls, depending
// on where the release falls in the cycle, and the wake moves with it, so
// READY is counted in whole cycles from EN_DRIVE and its margin over the wake
// does not depend on that phase. READY_CYCLES puts READY about one cycle
// after the slowest wake measured (165.9 ns from release, first wake at
// slow transistors, 85 C and 3.0 V, burst bench of the crossings, schematic,
// margin 8.3 ns). It must be set again from the bench's ready_margin_ns
// whenever the wake or BIAS_CYCLES and OTA_CYCLES change.
module tautbias_seq #(
    parameter int BIAS_CYCLES  = 1,     // EN_BIAS to EN_OTA
    parameter int OTA_CYCLES   = 6,     // EN_OTA to EN_DRIVE
    parameter int READY_CYCLES = 17     // EN_DRIVE to READY
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic [5:0] CODE,
    output logic       EN_BIAS,
    output logic       EN_OTA,
    output logic       EN_DRIVE,
    output logic [5:0] CODE_Q,
    output logic       READY
);

    localparam int LONGEST = (BIAS_CYCLES > OTA_CYCLES)
                           ? ((BIAS_CYCLES > READY_CYCLES) ? BIAS_CYCLES : READY_CYCLES)
                           : ((OTA_CYCLES > READY_CYCLES) ? OTA_CYCLES : READY_CYCLES);
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    if (BIAS_CYCLES < 1 || OTA_CYCLES < 1 || READY_CYCLES < 1) begin : bad_count
        $error("tautbias_seq: every step count must be at least 1");
    end

    // state encoding
    localparam logic [2:0] OFF        = 3'd0;
    localparam logic [2:0] BIAS       = 3'd1;
    localparam logic [2:0] OTA        = 3'd2;
    localparam logic [2:0] DRIVE      = 3'd3;
    localparam logic [2:0] LIVE       = 3'd4;
    localparam logic [2:0] DROP_DRIVE = 3'd5;
    localparam logic [2:0] DROP_OTA   = 3'd6;

    logic                  pd_meta;
    logic                  pd_sync;
    logic [2:0]            state;
    logic [2:0]            state_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic                  bias_next;

    // PD synchroniser
    // Both stages reset to 1 so that the part stays powered down until a
    // released PD has crossed into the clock domain.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= PD;
            pd_sync <= pd_meta;
        end
    end

    // next state
    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            OFF: begin
                count_next = 1;
                if (!pd_sync)
                    state_next = BIAS;
            end
            BIAS: begin
                if (pd_sync)
                    state_next = OFF;
                else if (count == BIAS_CYCLES) begin
                    state_next = OTA;
                    count_next = 1;
                end else
                    count_next = count + 1'b1;
            end
            OTA: begin
                if (pd_sync)
                    state_next = DROP_OTA;
                else if (count == OTA_CYCLES) begin
                    state_next = DRIVE;
                    count_next = 1;
                end else
                    count_next = count + 1'b1;
            end
            DRIVE: begin
                if (pd_sync)
                    state_next = DROP_DRIVE;
                else if (count == READY_CYCLES)
                    state_next = LIVE;
                else
                    count_next = count + 1'b1;
            end
            LIVE: begin
                if (pd_sync)
                    state_next = DROP_DRIVE;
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
            state    <= OFF;
            count    <= '0;
            EN_BIAS  <= 1'b0;
            EN_OTA   <= 1'b0;
            EN_DRIVE <= 1'b0;
            READY    <= 1'b0;
            CODE_Q   <= 6'd0;
        end else begin
            state    <= state_next;
            count    <= count_next;
            EN_BIAS  <= bias_next;
            EN_OTA   <= (state_next == OTA) || (state_next == DRIVE)
                     || (state_next == LIVE) || (state_next == DROP_DRIVE);
            EN_DRIVE <= (state_next == DRIVE) || (state_next == LIVE);
            READY    <= (state_next == LIVE);
            CODE_Q   <= bias_next ? CODE : 6'd0;
        end
    end

endmodule
