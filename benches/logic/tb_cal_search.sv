`timescale 1ns / 1ps

package cal_search;

    // MODEL PARAMETERS, PASSED TO EVERY COPY
    localparam real GM = 125.7e-6;
    localparam real REPLICA_C0 = 4.0e-12;
    localparam real C_REPLICA = 3.95e-12;
    localparam real LSB = 0.0213;
    localparam int  TRIM = -22;
    localparam real V_STEP = 47.246e-3;
    localparam real RAMP_GAIN = 0.913;
    localparam real C_LOSS = 0.25e-12;

    // The model's nominal code is local to it and is repeated here. If the
    // model changes it, the targets move and the bench fails.
    localparam int  NOMINAL_CODE = 14;

    localparam real T_CLK = 50.0;

    // Held ramp after a one-period window at a code, fractional codes included
    function automatic real ramp_at(real code);
        real c_replica;
        c_replica = C_REPLICA + 0.25 * TRIM * LSB * REPLICA_C0 + (code - NOMINAL_CODE) * LSB * REPLICA_C0;
        return RAMP_GAIN * GM * V_STEP * T_CLK * 1.0e-9 / ((c_replica + C_LOSS) / 2);
    endfunction

    // Trial in which the search tries a code: its lowest set bit
    function automatic int trial_of(int code);
        for (int b = 0; b < 5; b++)
            if (code[b])
                return 4 - b;
        return -1;
    endfunction

endpackage

// ONE CONTROLLER ON ONE MODEL
module cal_unit
    import cal_search::*;
#(
    parameter int  LOW = 0,                   // lowest held code accepted
    parameter int  HIGH = 0,                  // highest held code accepted
    parameter real V_REF = 148.49e-3,
    parameter real TAU_LATCH = 0.05,
    parameter int  ZERO_TRIAL = -1,           // trial with IREF at zero
    parameter int  SLOW_TRIAL = -1,           // trial whose decision must come after the sampling edge
    parameter int  RESET_AT = 0               // rising edge of the second run after which RSTN is pulsed
) (
    input logic clk,
    input logic rstn_global,
    input int   run,
    input logic check_now
);

    localparam int DONE_EDGE = 74;
    localparam int RESET_PERIODS = 3;
    localparam real SAMPLING_NS = 75.0;       // strobe to the decision edge

    real vdd = 1.2, vss = 0.0, iref = 10e-6;
    real inp = 0.792, inn = 0.792;
    real outp, outn, vcm;
    logic rstn, comp, rsti, integ, chop, strobe, done;
    logic [4:0] code;
    logic mid_reset = 1'b0;

    assign rstn = rstn_global & !mid_reset;

    // The filter's inputs are tied, so its nodes stay at zero and its fixed
    // step is stretched to 1 us to keep 94 copies fast. The replica and the
    // comparator are event-driven and do not use it.
    lpf_top #(
        .GM(GM), .REPLICA_C0(REPLICA_C0), .C_REPLICA(C_REPLICA), .LSB(LSB), .TRIM(TRIM),
        .V_STEP(V_STEP), .V_REF(V_REF),
        .RAMP_GAIN(RAMP_GAIN), .C_LOSS(C_LOSS), .TRIP(0.0), .T_DECIDE(0.5), .TAU_LATCH(TAU_LATCH),
        .DT(1000.0)
    ) dut (
        .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn), .VCM(vcm),
        .IREF(iref), .CODE(code), .RSTI(rsti), .INTEG(integ), .CHOP(chop), .STROBE(strobe),
        .COMP(comp)
    );

    lpf_cal_ctrl controller (
        .CLK(clk), .RSTN(rstn), .COMP(comp), .CODE(code), .RSTI(rsti), .INTEG(integ),
        .CHOP(chop), .STROBE(strobe), .DONE(done)
    );

    function automatic string range_text();
        return (LOW == HIGH) ? $sformatf("%0d", LOW) : $sformatf("%0d or %0d", LOW, HIGH);
    endfunction

    string name;

    initial name = $sformatf("%m");

    task automatic fail(input string what);
        tb_cal_search.fail($sformatf("%s, run %0d: %s", name, run, what));
    endtask

    // EDGES SINCE RELEASE
    int edges = 0;
    int rises = 0;
    int trial;
    logic holding = 1'b0;
    logic interrupted = 1'b0;
    logic stall_seen = 1'b0;
    logic [4:0] held;

    always @(posedge clk)
        if (rstn)
            edges = edges + 1;

    always @(negedge rstn) begin
        edges = 0;
        rises = 0;
        holding = 1'b0;
        stall_seen = 1'b0;
        #1;
        if (done !== 1'b0)
            fail($sformatf("DONE during reset: expected 0, got %b", done));
    end

    // MID-SEARCH RESET
    int low_left = 0;

    always @(negedge clk) begin
        if (low_left > 0) begin
            low_left = low_left - 1;
            if (low_left == 0)
                mid_reset = 1'b0;
        end else if (run == 2 && RESET_AT > 0 && !interrupted && rstn && edges == RESET_AT) begin
            mid_reset = 1'b1;
            low_left = RESET_PERIODS;
            interrupted = 1'b1;
        end
    end

    // ZERO OVERDRIVE
    // IREF is dropped to zero from before the window of one trial until after
    // its strobe, so the held ramp and V_REF are both exactly zero there.
    always @(negedge clk)
        iref = (ZERO_TRIAL >= 0 && rstn && edges >= 46 + 6 * ZERO_TRIAL && edges < 49 + 6 * ZERO_TRIAL) ? 0.0 : 10e-6;

    // STALLED TRIAL
    // The stall is only meaningful on the code at the crossing, so the trial
    // code and the comparator's own state are checked at that strobe.
    always @(posedge strobe) begin
        trial = (edges - 48) / 6;
        #1;
        if (trial == ZERO_TRIAL || trial == SLOW_TRIAL) begin
            stall_seen = 1'b1;
            if (code != 5'(HIGH))
                fail($sformatf("stalled trial %0d tried code %0d, expected %0d", trial, code, HIGH));
            if (trial == ZERO_TRIAL && dut.overdrive != 0.0)
                fail($sformatf("trial %0d overdrive %g V, expected 0", trial, dut.overdrive));
            if (trial == SLOW_TRIAL && !(dut.decision_ns > SAMPLING_NS))
                fail($sformatf("trial %0d decision after %.1f ns, expected more than %.0f ns",
                               trial, dut.decision_ns, SAMPLING_NS));
        end
    end

    // DONE AND THE HELD CODE
    always @(posedge done) begin
        rises = rises + 1;
        if (rises > 1)
            fail($sformatf("DONE rose again, %0d periods after release", edges));
        if (edges != DONE_EDGE)
            fail($sformatf("DONE rose %0d periods after release, expected %0d", edges, DONE_EDGE));
        #1;
        held = code;
        holding = 1'b1;
        if ($isunknown(code) || code < 5'(LOW) || code > 5'(HIGH))
            fail($sformatf("target %s: held code expected %s, got %0d", range_text(), range_text(), code));
    end

    always @(code)
        if (holding && rstn)
            fail($sformatf("target %s: code moved from %0d to %0d after DONE", range_text(), held, code));

    always @(negedge done)
        if (rstn)
            fail("DONE fell without a reset");

    // END OF RUN
    always @(posedge check_now) begin
        if (rises != 1)
            fail($sformatf("DONE rose %0d times since the last release, expected once", rises));
        if (run == 2 && RESET_AT > 0 && !interrupted)
            fail("the mid-search reset was never applied");
        if ((ZERO_TRIAL >= 0 || SLOW_TRIAL >= 0) && !stall_seen)
            fail("the stalled trial never strobed");
    end

endmodule

module tb_cal_search;

    import cal_search::*;

    localparam real T_RESET = 200.0;
    localparam int  WATCH = 26;               // periods of hold watched after the last DONE
    localparam int  LIMIT = 400;              // periods before the bench gives up

    int failures = 0;

    task automatic fail(input string what);
        $display("fail: %s", what);
        failures++;
    endtask

    logic clk = 1'b0, rstn_global = 1'b0, check_now = 1'b0;
    int run = 1;

    // TARGETS 0 TO 31
    // V_REF sits at the ramp of the code half-way between the target and the
    // next one. In the second run each copy is reset again after a different
    // edge, from the end of settling to the last decision.
    for (genvar t = 0; t < 32; t++) begin : targets
        cal_unit #(.LOW(t), .HIGH(t), .V_REF(ramp_at(t + 0.5)), .RESET_AT(42 + t)) unit (
            .clk(clk), .rstn_global(rstn_global), .run(run), .check_now(check_now));
    end

    // COMPARATOR UNDECIDED AT THE CROSSING
    // V_REF sits on the ramp of code c, so only the trial of c is close, and
    // the search must end on c or c - 1 whatever COMP held before.
    for (genvar c = 1; c < 32; c++) begin : zero_overdrive
        cal_unit #(.LOW(c - 1), .HIGH(c), .V_REF(ramp_at(c)), .ZERO_TRIAL(trial_of(c))) unit (
            .clk(clk), .rstn_global(rstn_global), .run(run), .check_now(check_now));
    end

    // A 1 nV overdrive regenerates for 0.5 + 10 ln(1e6) = 139 ns, past the sampling edge.
    for (genvar c = 1; c < 32; c++) begin : late_decision
        cal_unit #(.LOW(c - 1), .HIGH(c), .V_REF(ramp_at(c) + ((c % 2) ? 1.0e-9 : -1.0e-9)),
                   .TAU_LATCH(10.0), .SLOW_TRIAL(trial_of(c))) unit (
            .clk(clk), .rstn_global(rstn_global), .run(run), .check_now(check_now));
    end

    // CLOCK, FIRST RISING EDGE AT 10 NS
    initial begin
        #(T_CLK / 5);
        forever begin
            clk = 1'b1;
            #(T_CLK / 2);
            clk = 1'b0;
            #(T_CLK / 2);
        end
    end

    initial begin
        #(LIMIT * T_CLK);
        $display("error: the bench did not finish within %0d periods", LIMIT);
        $fatal(1);
    end

    task automatic end_of_run();
        check_now = 1'b1;
        #1 check_now = 1'b0;
    endtask

    // RUNS
    // The first run starts from power-up. The second starts from a reset
    // after DONE, and every target copy is reset once more in mid-search.
    initial begin
        #(T_RESET) rstn_global = 1'b1;
        repeat (74 + WATCH) @(posedge clk);
        end_of_run();

        @(negedge clk);
        run = 2;
        rstn_global = 1'b0;
        repeat (3) @(negedge clk);
        rstn_global = 1'b1;
        repeat (73 + 3 + 74 + WATCH) @(posedge clk);
        end_of_run();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
