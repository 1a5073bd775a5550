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
    parameter int READY_CYCLES  = 1
) (
    input logic       CLK,
    input logic       RST_N,
    input logic       PD,
    input logic [5:0] CODE
);

    localparam int OFF = 0, BIAS = 1, OTA = 2, DRIVE = 3, LIVE = 4,
                   DROP_DRIVE = 5, DROP_OTA = 6, PHASES = 7;
    localparam int MAX_MESSAGES = 20;

    logic       en_bias, en_ota, en_drive, ready;
    logic [5:0] code_q;

    if (MODULE_COUNTS) begin : counts
        tautbias_seq dut (
            .CLK     (CLK),
            .RST_N   (RST_N),
            .PD      (PD),
            .CODE    (CODE),
            .EN_BIAS (en_bias),
            .EN_OTA  (en_ota),
            .EN_DRIVE(en_drive),
            .CODE_Q  (code_q),
            .READY   (ready)
        );
    end else begin : counts
        tautbias_seq #(
            .BIAS_CYCLES (BIAS_CYCLES),
            .OTA_CYCLES  (OTA_CYCLES),
            .READY_CYCLES(READY_CYCLES)
        ) dut (
            .CLK     (CLK),
            .RST_N   (RST_N),
            .PD      (PD),
            .CODE    (CODE),
            .EN_BIAS (en_bias),
            .EN_OTA  (en_ota),
            .EN_DRIVE(en_drive),
            .CODE_Q  (code_q),
            .READY   (ready)
        );
    end

    int bias_cycles, ota_cycles, ready_cycles;

    initial begin
        bias_cycles  = counts.dut.BIAS_CYCLES;
        ota_cycles   = counts.dut.OTA_CYCLES;
        ready_cycles = counts.dut.READY_CYCLES;
    end

    // cycles from PD low to READY: two synchroniser stages, EN_BIAS, the steps
    function automatic int wake_cycles();
        return 3 + bias_cycles + ota_cycles + ready_cycles;
    endfunction

    int failures = 0;
    int cycle = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL %0t ns [%0d/%0d/%0d]: %s", $time,
                     bias_cycles, ota_cycles, ready_cycles, what);
    endtask

    // reference model
    // PD goes through two sampling stages, then one enable moves per
    // clock: up in order while PD is low, down in reverse order once PD is
    // seen high, and a started shutdown always completes.
    logic       pd_first, pd_second, pd_seen;
    logic       m_bias, m_ota, m_drive, m_ready, m_stopping;
    logic [5:0] m_code;
    int         age;
    int         phase;
    logic       in_reset = 1'b0;

    bit reset_seen   [PHASES];
    bit pd_rise_seen [PHASES];
    bit pd_fall_seen [PHASES];
    bit pd_mid_seen  [PHASES];

    function automatic int classify();
        if (m_stopping)   return m_ota ? DROP_DRIVE : DROP_OTA;
        if (!m_bias)      return OFF;
        if (!m_ota)       return BIAS;
        if (!m_drive)     return OTA;
        if (!m_ready)     return DRIVE;
        return LIVE;
    endfunction

    function automatic int step_cycles(input int of_phase);
        case (of_phase)
            BIAS:    return bias_cycles;
            OTA:     return ota_cycles;
            DRIVE:   return ready_cycles;
            default: return 0;
        endcase
    endfunction

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            if (!in_reset && phase >= 0)
                reset_seen[phase] = 1'b1;
            in_reset   = 1'b1;
            pd_first   = 1'b1;
            pd_second  = 1'b1;
            m_bias     = 1'b0;
            m_ota      = 1'b0;
            m_drive    = 1'b0;
            m_ready    = 1'b0;
            m_stopping = 1'b0;
            m_code     = 6'd0;
            age        = 0;
        end else begin
            in_reset  = 1'b0;
            pd_seen   = pd_second;
            pd_second = pd_first;
            pd_first  = PD;

            if (m_stopping || (pd_seen && m_bias)) begin
                if (m_drive) begin
                    m_drive    = 1'b0;
                    m_ready    = 1'b0;
                    m_stopping = 1'b1;
                end else if (m_ota) begin
                    m_ota      = 1'b0;
                    m_stopping = 1'b1;
                end else begin
                    m_bias     = 1'b0;
                    m_stopping = 1'b0;
                end
            end else if (!pd_seen) begin
                if (!m_bias) begin
                    m_bias = 1'b1;
                    age    = 1;
                end else if (!m_ota) begin
                    if (age == bias_cycles) begin
                        m_ota = 1'b1;
                        age   = 1;
                    end else
                        age++;
                end else if (!m_drive) begin
                    if (age == ota_cycles) begin
                        m_drive = 1'b1;
                        age     = 1;
                    end else
                        age++;
                end else if (!m_ready) begin
                    if (age == ready_cycles)
                        m_ready = 1'b1;
                    else
                        age++;
                end
            end

            m_code = m_bias ? CODE : 6'd0;
            cycle++;
        end
        phase = classify();
    end

    initial phase = -1;

    // PD activity per phase
    always @(PD) begin
        if (RST_N === 1'b1 && phase >= 0) begin
            if (PD === 1'b1) pd_rise_seen[phase] = 1'b1;
            if (PD === 1'b0) pd_fall_seen[phase] = 1'b1;
            if (PD === 1'b1 && age > 1 && age < step_cycles(phase))
                pd_mid_seen[phase] = 1'b1;
        end
    end

    // outputs clear straight away on reset
    always @(negedge RST_N) begin
        #0.5;
        if ({en_bias, en_ota, en_drive, ready, code_q} !== 10'd0)
            fail($sformatf("outputs not cleared 0.5 ns after reset: %b%b%b%b %h",
                           en_bias, en_ota, en_drive, ready, code_q));
    end

    // cycle checks
    logic last_bias = 1'b0, last_ota = 1'b0, last_drive = 1'b0, last_ready = 1'b0;
    logic drive_fell = 1'b0, ota_fell = 1'b0;
    int   bias_rise_at, ota_rise_at, drive_rise_at;

    always @(negedge CLK) begin
        if (RST_N === 1'b1 && phase >= 0) begin
            // against the model
            if (en_bias !== m_bias)   fail($sformatf("EN_BIAS %b, model %b", en_bias, m_bias));
            if (en_ota !== m_ota)     fail($sformatf("EN_OTA %b, model %b", en_ota, m_ota));
            if (en_drive !== m_drive) fail($sformatf("EN_DRIVE %b, model %b", en_drive, m_drive));
            if (ready !== m_ready)    fail($sformatf("READY %b, model %b", ready, m_ready));
            if (code_q !== m_code)    fail($sformatf("CODE_Q %h, model %h", code_q, m_code));

            // enable chain
            if (en_drive && !en_ota) fail("EN_DRIVE high with EN_OTA low");
            if (en_ota && !en_bias)  fail("EN_OTA high with EN_BIAS low");
            if (ready && !en_drive)  fail("READY high with EN_DRIVE low");
            if (!en_bias && code_q !== 6'd0) fail("CODE_Q not zero with EN_BIAS low");

            // wake counts
            if (en_bias && !last_bias)
                bias_rise_at = cycle;
            if (en_ota && !last_ota) begin
                if (cycle - bias_rise_at != bias_cycles)
                    fail($sformatf("EN_OTA rose %0d cycles after EN_BIAS", cycle - bias_rise_at));
                ota_rise_at = cycle;
            end
            if (en_drive && !last_drive) begin
                if (cycle - ota_rise_at != ota_cycles)
                    fail($sformatf("EN_DRIVE rose %0d cycles after EN_OTA", cycle - ota_rise_at));
                drive_rise_at = cycle;
            end
            if (ready && !last_ready && cycle - drive_rise_at != ready_cycles)
                fail($sformatf("READY rose %0d cycles after EN_DRIVE", cycle - drive_rise_at));

            // shutdown one cycle apart
            if (drive_fell && en_ota)
                fail("EN_OTA still high one cycle after EN_DRIVE fell");
            if (ota_fell && en_bias)
                fail("EN_BIAS still high one cycle after EN_OTA fell");
            if (!ready && last_ready && en_drive)
                fail("READY fell without EN_DRIVE");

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
        logic [9:0] all_outputs;
        int         count = 0;
        all_outputs = {en_bias, en_ota, en_drive, ready, code_q};
        foreach (all_outputs[i])
            if (all_outputs[i] === 1'bx || all_outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    function automatic int coverage_holes();
        string names[PHASES] = '{"OFF", "BIAS", "OTA", "DRIVE", "LIVE", "DROP_DRIVE", "DROP_OTA"};
        int holes = 0;
        for (int p = 0; p < PHASES; p++) begin
            if (!reset_seen[p])   begin holes++; $display("HOLE no reset in %s", names[p]); end
            if (!pd_rise_seen[p]) begin holes++; $display("HOLE no PD rise in %s", names[p]); end
            if (!pd_fall_seen[p]) begin holes++; $display("HOLE no PD fall in %s", names[p]); end
            if (step_cycles(p) >= 3 && !pd_mid_seen[p]) begin
                holes++;
                $display("HOLE no PD rise inside the step %s", names[p]);
            end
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
    logic [5:0] code;
    int         reset_unknowns = 0;
    bit         clock_on = 1'b0;
    int         wake;       // longest PD-low-to-READY of the three, in cycles

    seq_check #(.MODULE_COUNTS(1'b1)) check_main (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .CODE(code));

    seq_check #(.BIAS_CYCLES(1), .OTA_CYCLES(4), .READY_CYCLES(5)) check_alt (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .CODE(code));

    seq_check #(.BIAS_CYCLES(6), .OTA_CYCLES(3), .READY_CYCLES(28)) check_long (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .CODE(code));

    // clock
    initial begin
        wait (clock_on);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // a fresh CODE every cycle
    always @(posedge clk) begin
        #(SETTLE);
        if (rst_n !== 1'bx)
            code <= $urandom;
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(SETTLE);
    endtask

    task automatic set_pd(input logic value);
        pd = value;
    endtask

    task automatic count_unknowns();
        reset_unknowns += check_main.unknown_outputs() + check_alt.unknown_outputs()
                        + check_long.unknown_outputs();
    endtask

    // full shutdown and a few cycles in OFF
    task automatic park();
        set_pd(1'b1);
        cycles(8);
    endtask

    task automatic wake_and_park();
        set_pd(1'b0);
        cycles(wake + 8);
        park();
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

    initial begin
        // every input unknown, reset asserted
        rst_n = 1'bx;
        pd    = 1'bx;
        code  = 6'bx;
        #2;
        rst_n = 1'b0;
        #3;
        count_unknowns();
        wake = check_main.wake_cycles();
        if (check_alt.wake_cycles() > wake)  wake = check_alt.wake_cycles();
        if (check_long.wake_cycles() > wake) wake = check_long.wake_cycles();

        // clock running, inputs still unknown
        clock_on = 1'b1;
        #(4 * PERIOD);
        count_unknowns();

        // reset released into power-down
        set_pd(1'b1);
        code = 6'd0;
        @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b1;
        cycles(6);
        count_unknowns();

        // plain wake and shutdown
        wake_and_park();

        // PD pulse of every length at every point of the wake
        for (int start = 0; start <= wake; start++)
            for (int width = 1; width <= 6; width++) begin
                set_pd(1'b0);
                cycles(start);
                set_pd(1'b1);
                cycles(width);
                wake_and_park();
            end

        // PD low again while the shutdown runs
        for (int start = 0; start <= wake; start++)
            for (int gap = 0; gap < 4; gap++) begin
                set_pd(1'b0);
                cycles(start);
                set_pd(1'b1);
                cycles(1);
                set_pd(1'b0);
                cycles(gap);
                set_pd(1'b1);
                cycles(1);
                wake_and_park();
            end

        // glitches shorter than a cycle, between edges and across an edge
        for (int start = 0; start <= wake; start++) begin
            set_pd(1'b0);
            cycles(start);
            pd_glitch(1'b1, 0.5, 1.5);
            cycles(1);
            pd_glitch(1'b1, PERIOD - SETTLE - 1.0, 2.0);
            cycles(wake + 8);
            park();
            pd_glitch(1'b0, 0.5, 1.5);
            cycles(1);
            pd_glitch(1'b0, PERIOD - SETTLE - 1.0, 2.0);
            cycles(1);
            pd_glitch(1'b0, PERIOD - SETTLE - 1.0, 2.0);
            cycles(wake + 8);
            park();
        end

        // reset at every point of the wake
        for (int start = 0; start <= wake; start++) begin
            set_pd(1'b0);
            cycles(start);
            reset_pulse(2);
            wake_and_park();
        end

        // reset at every point of the shutdown
        for (int start = 0; start < 5; start++) begin
            set_pd(1'b0);
            cycles(wake + 8);
            set_pd(1'b1);
            cycles(start);
            reset_pulse(1);
            wake_and_park();
        end

        // random PD and reset
        repeat (3000) begin
            int choice;
            choice = $urandom_range(0, 99);
            if (choice < 3)
                reset_pulse($urandom_range(1, 3));
            else if (choice < 13)
                fork
                    pd_glitch(~pd, $urandom_range(1, 40) / 10.0, $urandom_range(1, 20) / 10.0);
                join
            else if (choice < 60)
                set_pd(~pd);
            cycles($urandom_range(1, wake));
        end
        wake_and_park();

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
        #5ms;
        $display("FAIL watchdog expired");
        $display("failures = %0d",
                 check_main.failures + check_alt.failures + check_long.failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
