// Self-checking Icarus bench for tautbias_seq, run with the module's own step
// counts and two other sets.

`timescale 1ns / 1ps

// One sequencer with its own reference model and checks. With MODULE_COUNTS
// set, the sequencer keeps its own parameter values and the model reads them
// from it, so the bench follows any new count in the RTL.
module seq_check #(
    parameter bit MODULE_COUNTS = 1'b0,
    parameter int BIAS_CYCLES   = 1,
    parameter int OTA_CYCLES    = 1,
    parameter int READY_CYCLES  = 1,
    parameter int RESUME_CYCLES = 1
) (
    input logic       CLK,
    input logic       RST_N,
    input logic       PD,
    input logic       STANDBY,
    input logic [5:0] CODE,
    input logic [4:0] TRIM
);

    localparam int OFF = 0, BIAS = 1, OTA = 2, DRIVE = 3, LIVE = 4,
                   DROP_DRIVE = 5, DROP_OTA = 6, PARKED = 7, RESUME = 8, PHASES = 9;
    localparam int MAX_MESSAGES = 20;

    // Asynchronous checks look this long after an input edge, so that every
    // zero-delay update of the same time step has landed.
    localparam real SETTLED = 0.05;

    logic       en_bias, en_ota, en_drive, ready, sb_on, park;
    logic [5:0] code_q;
    logic [4:0] trim_q;

    if (MODULE_COUNTS) begin : counts
        tautbias_seq dut (
            .CLK     (CLK),
            .RST_N   (RST_N),
            .PD      (PD),
            .STANDBY (STANDBY),
            .CODE    (CODE),
            .TRIM    (TRIM),
            .EN_BIAS (en_bias),
            .EN_OTA  (en_ota),
            .EN_DRIVE(en_drive),
            .CODE_Q  (code_q),
            .TRIM_Q  (trim_q),
            .READY   (ready),
            .SB_ON   (sb_on),
            .PARK    (park)
        );
    end else begin : counts
        tautbias_seq #(
            .BIAS_CYCLES  (BIAS_CYCLES),
            .OTA_CYCLES   (OTA_CYCLES),
            .READY_CYCLES (READY_CYCLES),
            .RESUME_CYCLES(RESUME_CYCLES)
        ) dut (
            .CLK     (CLK),
            .RST_N   (RST_N),
            .PD      (PD),
            .STANDBY (STANDBY),
            .CODE    (CODE),
            .TRIM    (TRIM),
            .EN_BIAS (en_bias),
            .EN_OTA  (en_ota),
            .EN_DRIVE(en_drive),
            .CODE_Q  (code_q),
            .TRIM_Q  (trim_q),
            .READY   (ready),
            .SB_ON   (sb_on),
            .PARK    (park)
        );
    end

    int bias_cycles, ota_cycles, ready_cycles, resume_cycles;

    initial begin
        bias_cycles   = counts.dut.BIAS_CYCLES;
        ota_cycles    = counts.dut.OTA_CYCLES;
        ready_cycles  = counts.dut.READY_CYCLES;
        resume_cycles = counts.dut.RESUME_CYCLES;
    end

    // cycles from PD low to READY: two synchroniser stages, EN_BIAS, the steps
    function automatic int wake_cycles();
        return 3 + bias_cycles + ota_cycles + ready_cycles;
    endfunction

    // cycles from PD low in PARKED to READY
    function automatic int resume_wait();
        return 3 + resume_cycles;
    endfunction

    int failures = 0;
    int cycle = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL %0t ns [%0d/%0d/%0d/%0d]: %s", $time,
                     bias_cycles, ota_cycles, ready_cycles, resume_cycles, what);
    endtask

    // reference model
    // Three two-stage samplers: the kill (PD with standby not armed, held
    // until OFF), PD and STANDBY. One enable moves per clock, up in order
    // through the wake and down in reverse order once a shutdown starts, and
    // a started shutdown always completes. With standby armed, PD parks the
    // live part with its enables up until PD is seen low, and READY returns
    // after the resume count.
    logic       kill_first, kill_second, kill_seen;
    logic       pd_first, pd_second, pd_seen;
    logic       standby_first, standby_second, standby_seen;
    logic       m_kill, m_arm, m_hold;
    logic       m_bias, m_ota, m_drive, m_ready;
    logic [5:0] m_code;
    logic [4:0] m_trim;
    int         phase = -1;
    int         age;
    logic       in_reset = 1'b0;

    function automatic logic kill_request();
        return (PD === 1'b1) && !m_arm;
    endfunction

    function automatic logic model_park();
        return m_arm && ((PD === 1'b1) || m_hold);
    endfunction

    function automatic logic model_ota();
        return m_ota && !m_kill;
    endfunction

    function automatic logic model_drive();
        return m_drive && !m_kill;
    endfunction

    function automatic logic model_ready();
        return m_ready && !m_kill && !model_park();
    endfunction

    function automatic int step_cycles(input int of_phase);
        case (of_phase)
            BIAS:    return bias_cycles;
            OTA:     return ota_cycles;
            DRIVE:   return ready_cycles;
            RESUME:  return resume_cycles;
            default: return 0;
        endcase
    endfunction

    // coverage
    bit reset_seen    [PHASES];
    bit pd_rise_seen  [PHASES][2];
    bit pd_fall_seen  [PHASES][2];
    bit pd_mid_seen   [PHASES][2];
    bit pd_short_seen [PHASES][2];

    // transitions worth seeing at least once
    localparam int LIVE_TO_PARKED = 0, PARKED_TO_RESUME = 1, RESUME_TO_PARKED = 2,
                   RESUME_TO_LIVE = 3, PARKED_TO_SHUTDOWN = 4, ARM_CLEARED_LIVE = 5,
                   ARMED_WAKE = 6, ARMED_SHUTDOWN_IN_WAKE = 7, EVENTS = 8;
    bit event_seen [EVENTS];

    logic new_kill;
    int   next_phase;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            if (!in_reset && phase >= 0)
                reset_seen[phase] = 1'b1;
            in_reset       = 1'b1;
            kill_first     = 1'b1;
            kill_second    = 1'b1;
            pd_first       = 1'b1;
            pd_second      = 1'b1;
            standby_first  = 1'b1;
            standby_second = 1'b1;
            m_kill         = 1'b1;
            m_arm          = 1'b0;
            m_hold         = 1'b0;
            m_bias         = 1'b0;
            m_ota          = 1'b0;
            m_drive        = 1'b0;
            m_ready        = 1'b0;
            m_code         = 6'd0;
            m_trim         = 5'd0;
            phase          = OFF;
            age            = 1;
        end else begin
            in_reset = 1'b0;

            // samplers, all on the values before the edge
            new_kill       = kill_request() || (m_kill && phase != OFF);
            kill_seen      = kill_second;
            kill_second    = kill_first;
            kill_first     = new_kill;
            pd_seen        = pd_second;
            pd_second      = pd_first;
            pd_first       = (PD === 1'b1);
            standby_seen   = standby_second;
            standby_second = standby_first;
            standby_first  = (STANDBY === 1'b1);
            m_kill         = new_kill;

            // step
            next_phase = phase;
            case (phase)
                OFF:
                    if (!kill_seen && !pd_seen) begin
                        next_phase = BIAS;
                        age        = 1;
                    end
                BIAS, OTA, DRIVE:
                    if (kill_seen || pd_seen) begin
                        next_phase = (phase == BIAS) ? OFF : (phase == OTA) ? DROP_OTA : DROP_DRIVE;
                        if (m_arm && !kill_seen)
                            event_seen[ARMED_SHUTDOWN_IN_WAKE] = 1'b1;
                    end else if (age == step_cycles(phase)) begin
                        next_phase = phase + 1;
                        age        = 1;
                    end else
                        age++;
                LIVE:
                    if (kill_seen || (pd_seen && !m_arm))
                        next_phase = DROP_DRIVE;
                    else if (pd_seen) begin
                        next_phase = PARKED;
                        event_seen[LIVE_TO_PARKED] = 1'b1;
                    end
                PARKED:
                    if (kill_seen || (pd_seen && !standby_seen)) begin
                        next_phase = DROP_DRIVE;
                        event_seen[PARKED_TO_SHUTDOWN] = 1'b1;
                    end else if (!pd_seen) begin
                        next_phase = RESUME;
                        age        = 1;
                        event_seen[PARKED_TO_RESUME] = 1'b1;
                    end
                RESUME:
                    if (kill_seen)
                        next_phase = DROP_DRIVE;
                    else if (pd_seen) begin
                        next_phase = PARKED;
                        event_seen[RESUME_TO_PARKED] = 1'b1;
                    end else if (age == resume_cycles) begin
                        next_phase = LIVE;
                        event_seen[RESUME_TO_LIVE] = 1'b1;
                    end else
                        age++;
                DROP_DRIVE: next_phase = DROP_OTA;
                DROP_OTA:   next_phase = OFF;
                default:    next_phase = OFF;
            endcase

            // standby arm and park hold
            if (next_phase == OFF)
                m_arm = 1'b0;
            else if (phase == OFF) begin
                m_arm = standby_seen;
                if (m_arm)
                    event_seen[ARMED_WAKE] = 1'b1;
            end else if (phase == LIVE && !standby_seen && !pd_seen) begin
                if (m_arm)
                    event_seen[ARM_CLEARED_LIVE] = 1'b1;
                m_arm = 1'b0;
            end
            m_hold = (next_phase == DROP_DRIVE || next_phase == DROP_OTA)
                  && (phase == PARKED || m_hold);

            // registered enables
            phase   = next_phase;
            m_bias  = (phase != OFF);
            m_ota   = m_bias && phase != BIAS && phase != DROP_OTA;
            m_drive = (phase == DRIVE) || (phase == LIVE) || (phase == PARKED) || (phase == RESUME);
            m_ready = (phase == LIVE);
            m_code  = m_bias ? CODE : 6'd0;
            m_trim  = m_bias ? TRIM : 5'd0;

            // the arm may have just been cleared under a high PD
            if (kill_request())
                m_kill = 1'b1;
            cycle++;
        end
    end

    always @(PD or RST_N) begin
        if (RST_N === 1'b0 || kill_request())
            m_kill = 1'b1;
    end

    task automatic compare(input string when);
        if (en_bias !== m_bias)
            fail($sformatf("%s: EN_BIAS %b, model %b", when, en_bias, m_bias));
        if (en_ota !== model_ota())
            fail($sformatf("%s: EN_OTA %b, model %b", when, en_ota, model_ota()));
        if (en_drive !== model_drive())
            fail($sformatf("%s: EN_DRIVE %b, model %b", when, en_drive, model_drive()));
        if (ready !== model_ready())
            fail($sformatf("%s: READY %b, model %b", when, ready, model_ready()));
        if (sb_on !== m_arm)
            fail($sformatf("%s: SB_ON %b, model %b", when, sb_on, m_arm));
        if (park !== model_park())
            fail($sformatf("%s: PARK %b, model %b", when, park, model_park()));
        if (code_q !== m_code)
            fail($sformatf("%s: CODE_Q %h, model %h", when, code_q, m_code));
        if (trim_q !== m_trim)
            fail($sformatf("%s: TRIM_Q %h, model %h", when, trim_q, m_trim));
    endtask

    // coverage per phase
    int rise_cycle;
    int rise_phase;
    bit rise_standby;

    always @(PD) begin
        if (RST_N === 1'b1 && phase >= 0) begin
            if (PD === 1'b1) begin
                pd_rise_seen[phase][STANDBY === 1'b1] = 1'b1;
                if (age > 1 && age < step_cycles(phase))
                    pd_mid_seen[phase][STANDBY === 1'b1] = 1'b1;
                rise_cycle   = cycle;
                rise_phase   = phase;
                rise_standby = (STANDBY === 1'b1);
            end
            if (PD === 1'b0) begin
                pd_fall_seen[phase][STANDBY === 1'b1] = 1'b1;
                if (cycle == rise_cycle)
                    pd_short_seen[rise_phase][rise_standby] = 1'b1;
            end
        end
    end

    // outputs clear straight away on reset
    always @(negedge RST_N) begin
        #0.5;
        if ({en_bias, en_ota, en_drive, ready, sb_on, park, code_q, trim_q} !== 17'd0)
            fail($sformatf("outputs not cleared 0.5 ns after reset: %b%b%b%b%b%b %h %h",
                           en_bias, en_ota, en_drive, ready, sb_on, park, code_q, trim_q));
    end

    // PD acts without waiting for the clock
    // With standby not armed, the kill drops EN_DRIVE, EN_OTA and READY at
    // once, and with it armed PARK follows the pin both ways.
    task automatic check_pd_edge(input logic rising, input logic armed);
        #(SETTLED);
        if (RST_N !== 1'b1)
            return;
        if (rising && !armed && (en_drive !== 1'b0 || en_ota !== 1'b0 || ready !== 1'b0))
            fail($sformatf("PD rose, standby not armed, but EN_DRIVE %b EN_OTA %b READY %b",
                           en_drive, en_ota, ready));
        if (rising && armed && park !== 1'b1)
            fail("PD rose with standby armed but PARK did not");
        if (rising && armed && ready !== 1'b0)
            fail("PD rose with standby armed but READY stayed high");
        compare(rising ? "PD rise" : "PD fall");
    endtask

    always @(PD) begin
        if (RST_N === 1'b1 && phase >= 0 && PD !== 1'bx)
            fork
                check_pd_edge(PD === 1'b1, m_arm);
            join_none
    end

    // READY only with EN_DRIVE up and PARK down
    task automatic check_ready();
        #(SETTLED);
        if (RST_N !== 1'b1)
            return;
        if (ready === 1'b1 && en_drive !== 1'b1)
            fail("READY high with EN_DRIVE low");
        if (ready === 1'b1 && park !== 1'b0)
            fail("READY high with PARK high");
    endtask

    always @(ready or en_drive or park) begin
        fork
            check_ready();
        join_none
    end

    // wake order, from the outputs alone
    // EN_DRIVE may only rise at the end of a wake that started with EN_BIAS
    // from OFF, and a PD pulse with standby not armed must bring EN_BIAS
    // down before EN_DRIVE comes back.
    localparam int NO_WAKE = 0, WAKE_BIAS = 1, WAKE_OTA = 2, WAKE_DRIVE = 3;
    int   wake_step = NO_WAKE;
    int   bias_rise_at, ota_rise_at, drive_rise_at;
    logic ready_owed = 1'b0;
    logic shutdown_owed = 1'b0;

    always @(posedge PD) begin
        if (RST_N === 1'b1 && !m_arm && en_bias === 1'b1)
            shutdown_owed = 1'b1;
    end

    always @(posedge en_bias) begin
        wake_step    = WAKE_BIAS;
        bias_rise_at = cycle;
    end

    always @(posedge en_ota) begin
        if (wake_step != WAKE_BIAS)
            fail("EN_OTA rose outside a wake");
        else if (cycle - bias_rise_at != bias_cycles)
            fail($sformatf("EN_OTA rose %0d cycles after EN_BIAS", cycle - bias_rise_at));
        wake_step   = (wake_step == WAKE_BIAS) ? WAKE_OTA : NO_WAKE;
        ota_rise_at = cycle;
    end

    always @(posedge en_drive) begin
        if (wake_step != WAKE_OTA)
            fail("EN_DRIVE rose outside a wake");
        else if (cycle - ota_rise_at != ota_cycles)
            fail($sformatf("EN_DRIVE rose %0d cycles after EN_OTA", cycle - ota_rise_at));
        if (shutdown_owed)
            fail("EN_DRIVE rose again after a PD pulse without EN_BIAS falling");
        wake_step     = (wake_step == WAKE_OTA) ? WAKE_DRIVE : NO_WAKE;
        drive_rise_at = cycle;
        ready_owed    = 1'b1;
    end

    // a park on the way holds READY back legitimately
    always @(posedge park)
        ready_owed = 1'b0;

    always @(posedge ready) begin
        if (ready_owed && cycle - drive_rise_at != ready_cycles)
            fail($sformatf("READY rose %0d cycles after EN_DRIVE", cycle - drive_rise_at));
        ready_owed = 1'b0;
    end

    always @(negedge en_bias) begin
        wake_step     = NO_WAKE;
        shutdown_owed = 1'b0;
    end

    always @(negedge en_ota or negedge en_drive) begin
        wake_step  = NO_WAKE;
        ready_owed = 1'b0;
    end

    // cycle checks
    logic last_bias = 1'b0, last_ota = 1'b0, last_drive = 1'b0, last_ready = 1'b0;
    logic drive_fell = 1'b0, ota_fell = 1'b0;

    always @(negedge CLK) begin
        if (RST_N === 1'b1 && phase >= 0) begin
            compare("cycle");

            // enable chain
            if (en_drive && !en_ota) fail("EN_DRIVE high with EN_OTA low");
            if (en_ota && !en_bias)  fail("EN_OTA high with EN_BIAS low");
            if (!en_bias && code_q !== 6'd0) fail("CODE_Q not zero with EN_BIAS low");
            if (!en_bias && trim_q !== 5'd0) fail("TRIM_Q not zero with EN_BIAS low");
            if (!en_bias && sb_on !== 1'b0)  fail("SB_ON high with EN_BIAS low");

            // shutdown one cycle apart
            // Without the kill, EN_OTA stays up for the cycle after EN_DRIVE
            // falls, because the sink's gate clamps must not close on a live
            // drive.
            if (drive_fell && en_ota)
                fail("EN_OTA still high one cycle after EN_DRIVE fell");
            if (ota_fell && en_bias && !m_kill)
                fail("EN_BIAS still high one cycle after EN_OTA fell");
            if (last_drive && !en_drive && last_ota && !en_ota && !m_kill)
                fail("EN_OTA fell with EN_DRIVE in a shutdown without the kill");
            if (!ready && last_ready && en_drive && !park && !m_kill && phase != PARKED)
                fail("READY fell without EN_DRIVE, PARK or the kill");

            drive_fell = last_drive && !en_drive;
            ota_fell   = last_ota && !en_ota;
        end else begin
            drive_fell = 1'b0;
            ota_fell   = 1'b0;
        end
        last_bias  = (en_bias === 1'b1);
        last_ota   = (en_ota === 1'b1);
        last_drive = (en_drive === 1'b1);
        last_ready = (ready === 1'b1);
    end

    function automatic int unknown_outputs();
        logic [16:0] all_outputs;
        int          count = 0;
        all_outputs = {en_bias, en_ota, en_drive, ready, sb_on, park, code_q, trim_q};
        foreach (all_outputs[i])
            if (all_outputs[i] === 1'bx || all_outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    function automatic int coverage_holes();
        string names[PHASES] = '{"OFF", "BIAS", "OTA", "DRIVE", "LIVE", "DROP_DRIVE",
                                 "DROP_OTA", "PARKED", "RESUME"};
        string events[EVENTS] = '{"LIVE to PARKED", "PARKED to RESUME", "RESUME to PARKED",
                                  "RESUME to LIVE", "shutdown from PARKED",
                                  "SB_ON cleared in LIVE", "wake with standby armed",
                                  "armed shutdown during the wake"};
        int holes = 0;
        for (int p = 0; p < PHASES; p++) begin
            if (!reset_seen[p]) begin
                holes++;
                $display("HOLE no reset in %s", names[p]);
            end
            for (int s = 0; s < 2; s++) begin
                if (!pd_rise_seen[p][s]) begin
                    holes++;
                    $display("HOLE no PD rise in %s with STANDBY %0d", names[p], s);
                end
                if (!pd_fall_seen[p][s]) begin
                    holes++;
                    $display("HOLE no PD fall in %s with STANDBY %0d", names[p], s);
                end
                if (step_cycles(p) >= 3 && !pd_mid_seen[p][s]) begin
                    holes++;
                    $display("HOLE no PD rise inside the step %s with STANDBY %0d", names[p], s);
                end
                // a PD pulse between two clock edges
                if (p != PARKED && !pd_short_seen[p][s]) begin
                    holes++;
                    $display("HOLE no PD pulse shorter than a cycle in %s with STANDBY %0d",
                             names[p], s);
                end
            end
        end
        for (int e = 0; e < EVENTS; e++)
            if (!event_seen[e]) begin
                holes++;
                $display("HOLE no %s", events[e]);
            end
        return holes;
    endfunction

endmodule


module tb_tautbias_seq;

    localparam real PERIOD = 6.43;      // 155.52 MHz
    localparam real SETTLE = 2.0;       // input changes after a rising edge

    logic       clk;
    logic       rst_n;
    logic       pd;
    logic       standby;
    logic [5:0] code;
    logic [4:0] trim;
    int         reset_unknowns = 0;
    bit         clock_on = 1'b0;
    int         wake;       // longest PD-low-to-READY of the three, in cycles
    int         resume;     // longest PD-low-to-READY from PARKED, in cycles

    // pulse widths in clock periods
    real        widths[3] = '{0.3, 1.0, 1.5};

    seq_check #(.MODULE_COUNTS(1'b1)) check_main (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .STANDBY(standby), .CODE(code), .TRIM(trim));

    seq_check #(.BIAS_CYCLES(1), .OTA_CYCLES(4), .READY_CYCLES(5), .RESUME_CYCLES(2)) check_alt (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .STANDBY(standby), .CODE(code), .TRIM(trim));

    seq_check #(.BIAS_CYCLES(6), .OTA_CYCLES(3), .READY_CYCLES(28), .RESUME_CYCLES(7)) check_long (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .STANDBY(standby), .CODE(code), .TRIM(trim));

    // clock
    initial begin
        wait (clock_on);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // a fresh CODE and TRIM every cycle
    always @(posedge clk) begin
        #(SETTLE);
        if (rst_n !== 1'bx) begin
            code <= $urandom;
            trim <= $urandom;
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(SETTLE);
    endtask

    task automatic count_unknowns();
        reset_unknowns += check_main.unknown_outputs() + check_alt.unknown_outputs()
                        + check_long.unknown_outputs();
    endtask

    // full shutdown, standby dropped, a few cycles in OFF
    task automatic shut_down();
        pd      = 1'b1;
        standby = 1'b0;
        cycles(12);
    endtask

    // STANDBY set in OFF ahead of the release
    task automatic prepare(input logic armed);
        standby = armed;
        cycles(3);
    endtask

    task automatic wake_and_shut_down(input logic armed);
        prepare(armed);
        pd = 1'b0;
        cycles(wake + 8);
        shut_down();
    endtask

    task automatic reset_pulse(input int low_cycles);
        #(PERIOD / 4);
        rst_n = 1'b0;
        cycles(low_cycles);
        #(PERIOD / 3);
        rst_n = 1'b1;
        cycles(1);
    endtask

    // PD pulse of a fraction of a cycle
    task automatic pd_glitch(input logic value, input real start, input real width);
        logic keep;
        keep = pd;
        #(start);
        pd = value;
        #(width);
        pd = keep;
    endtask

    // PD pulse starting at one of eight points of the clock period
    task automatic pd_pulse_at(input logic value, input int eighth, input real periods);
        @(posedge clk);
        pd_glitch(value, 0.2 + eighth * PERIOD / 8.0, periods * PERIOD);
    endtask

    initial begin
        // every input unknown, reset asserted
        rst_n   = 1'bx;
        pd      = 1'bx;
        standby = 1'bx;
        code    = 6'bx;
        trim    = 5'bx;
        #2;
        rst_n = 1'b0;
        #3;
        count_unknowns();
        wake = check_main.wake_cycles();
        if (check_alt.wake_cycles() > wake)  wake = check_alt.wake_cycles();
        if (check_long.wake_cycles() > wake) wake = check_long.wake_cycles();
        resume = check_main.resume_wait();
        if (check_alt.resume_wait() > resume)  resume = check_alt.resume_wait();
        if (check_long.resume_wait() > resume) resume = check_long.resume_wait();

        // clock running, inputs still unknown
        clock_on = 1'b1;
        #(4 * PERIOD);
        count_unknowns();

        // reset released into power-down
        pd      = 1'b1;
        standby = 1'b0;
        code    = 6'd0;
        trim    = 5'd0;
        @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b1;
        cycles(6);
        count_unknowns();

        for (int armed = 0; armed < 2; armed++) begin
            // plain wake and shutdown
            wake_and_shut_down(armed);

            // PD pulse of every length at every point of the wake
            for (int start = 0; start <= wake; start++)
                for (int width = 1; width <= 6; width++) begin
                    prepare(armed);
                    pd = 1'b0;
                    cycles(start);
                    pd = 1'b1;
                    cycles(width);
                    pd = 1'b0;
                    cycles(wake + 8);
                    shut_down();
                end

            // PD low again while the shutdown runs
            for (int start = 0; start <= wake; start++)
                for (int gap = 0; gap < 4; gap++) begin
                    prepare(armed);
                    pd = 1'b0;
                    cycles(start);
                    pd = 1'b1;
                    cycles(1);
                    pd = 1'b0;
                    cycles(gap);
                    pd = 1'b1;
                    cycles(1);
                    pd = 1'b0;
                    cycles(wake + 8);
                    shut_down();
                end

            // pulses of 0.3, 1 and 1.5 periods at eight points of the clock
            for (int start = 0; start <= wake + 2; start++)
                for (int eighth = 0; eighth < 8; eighth++)
                    foreach (widths[w]) begin
                        prepare(armed);
                        pd = 1'b0;
                        cycles(start);
                        pd_pulse_at(1'b1, eighth, widths[w]);
                        cycles(wake + 8);
                        shut_down();
                    end

            // release glitches in OFF and short pulses across an edge
            for (int start = 0; start <= wake; start++) begin
                prepare(armed);
                pd = 1'b0;
                cycles(start);
                pd_glitch(1'b1, 0.5, 1.5);
                cycles(1);
                pd_glitch(1'b1, PERIOD - SETTLE - 1.0, 2.0);
                cycles(wake + 8);
                shut_down();
                prepare(armed);
                pd_glitch(1'b0, 0.5, 1.5);
                cycles(1);
                pd_glitch(1'b0, PERIOD - SETTLE - 1.0, 2.0);
                cycles(1);
                pd_glitch(1'b0, PERIOD - SETTLE - 1.0, 2.0);
                cycles(wake + 8);
                shut_down();
            end

            // a short pulse on top of a running shutdown
            for (int start = 0; start <= 5; start++)
                for (int eighth = 0; eighth < 8; eighth++) begin
                    prepare(1'b0);
                    pd = 1'b0;
                    cycles(wake + 8);
                    standby = armed;
                    pd_pulse_at(1'b1, eighth, 1.5);
                    cycles(start);
                    pd_pulse_at(1'b1, eighth, 0.3);
                    cycles(wake + 8);
                    shut_down();
                end

            // reset at every point of the wake
            for (int start = 0; start <= wake; start++) begin
                prepare(armed);
                pd = 1'b0;
                cycles(start);
                reset_pulse(2);
                wake_and_shut_down(armed);
            end

            // reset at every point of the shutdown
            for (int start = 0; start < 5; start++) begin
                prepare(armed);
                pd = 1'b0;
                cycles(wake + 8);
                pd      = 1'b1;
                standby = 1'b0;
                cycles(start);
                reset_pulse(1);
                wake_and_shut_down(armed);
            end
        end

        // parked and released after every hold
        prepare(1'b1);
        pd = 1'b0;
        cycles(wake + 8);
        for (int hold = 1; hold <= 6; hold++) begin
            pd = 1'b1;
            cycles(hold);
            pd = 1'b0;
            cycles(resume + 4);
        end

        // PD rising again at every point of RESUME, with STANDBY kept and dropped
        for (int keep = 0; keep < 2; keep++)
            for (int start = 0; start <= resume + 1; start++) begin
                pd = 1'b1;
                cycles(6);
                standby = keep;
                pd      = 1'b0;
                cycles(start);
                pd = 1'b1;
                cycles(4);
                pd = 1'b0;
                cycles(resume + 4);
                if (!keep) begin
                    shut_down();
                    prepare(1'b1);
                    pd = 1'b0;
                    cycles(wake + 8);
                end
            end

        // short pulses during RESUME and release glitches in PARKED
        for (int keep = 0; keep < 2; keep++)
            for (int start = 0; start <= resume; start++)
                for (int eighth = 0; eighth < 8; eighth++)
                    foreach (widths[w]) begin
                        pd = 1'b1;
                        cycles(6);
                        pd_pulse_at(1'b0, eighth, widths[w]);
                        cycles(2);
                        pd      = 1'b0;
                        standby = keep;
                        cycles(start);
                        pd_pulse_at(1'b1, eighth, widths[w]);
                        cycles(resume + 4);
                        if (!keep) begin
                            shut_down();
                            prepare(1'b1);
                            pd = 1'b0;
                            cycles(wake + 8);
                        end
                    end

        // STANDBY dropped while parked, PD released at every point of the shutdown
        for (int start = 0; start <= 8; start++)
            for (int gap = 0; gap < 3; gap++) begin
                pd = 1'b1;
                cycles(6);
                standby = 1'b0;
                cycles(gap);
                pd = 1'b0;
                cycles(start);
                pd = 1'b1;
                cycles(8);
                prepare(1'b1);
                pd = 1'b0;
                cycles(wake + 8);
            end

        // STANDBY dropped while live, then the kill acts
        for (int start = 0; start <= 4; start++)
            foreach (widths[w]) begin
                standby = 1'b0;
                cycles(start);
                pd_pulse_at(1'b1, start, widths[w]);
                cycles(wake + 8);
                shut_down();
                prepare(1'b1);
                pd = 1'b0;
                cycles(wake + 8);
            end

        // reset while parked and during RESUME
        for (int start = 0; start <= resume + 3; start++) begin
            pd = 1'b1;
            cycles(5);
            pd = 1'b0;
            cycles(start);
            reset_pulse(1);
            prepare(1'b1);
            pd = 1'b0;
            cycles(wake + 8);
        end
        shut_down();

        // random PD, STANDBY and reset
        repeat (6000) begin
            int choice;
            choice = $urandom_range(0, 99);
            if (choice < 3)
                reset_pulse($urandom_range(1, 3));
            else if (choice < 15)
                pd_glitch(~pd, $urandom_range(1, 40) / 10.0, $urandom_range(1, 20) / 10.0);
            else if (choice < 55)
                pd = ~pd;
            else if (choice < 70)
                standby = ~standby;
            cycles($urandom_range(1, wake));
        end
        wake_and_shut_down(1'b0);

        report();
    end

    task automatic report();
        int failures;
        failures = check_main.failures + check_alt.failures + check_long.failures
                 + check_main.coverage_holes() + check_alt.coverage_holes()
                 + check_long.coverage_holes();
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    endtask

    // watchdog
    initial begin
        #20ms;
        $display("FAIL watchdog expired");
        $display("failures = %0d",
                 check_main.failures + check_alt.failures + check_long.failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
