// Calibrates the model from reset with the controller, then records its step response and that of an uncalibrated copy.
`timescale 1ns / 1ps

module tb_model #(
    parameter real GM = 128.1e-6,
    parameter real A0 = 138.5,
    parameter real T_EXCESS = 0.354,
    parameter real SHARE_AX,
    parameter real SHARE_AY,
    parameter real SHARE_BX,
    parameter real SHARE_BY,
    parameter int  NOMINAL_CODE,
    parameter real C_AX = 2.252e-12,
    parameter real C_AY = 7.380e-12,
    parameter real C_BX = 5.308e-12,
    parameter real C_BY = 3.057e-12,
    parameter real LSB = 0.02401,
    parameter real REPLICA_C0,
    parameter real C_REPLICA,
    parameter real TRIM,
    parameter real V_STEP = 47.25e-3,
    parameter real V_REF = 148.49e-3,
    parameter real RAMP_GAIN = 0.958,
    parameter real C_LOSS = 0.403e-12,
    parameter real TRIP = 1.2e-6,
    parameter real T_DECIDE = 0.487,
    parameter int  SEED = 0,
    parameter real SIGMA_FILTER = 0.0,
    parameter real SIGMA_RAMP = 0.0,
    parameter real SIGMA_LADDER = 0.0,
    parameter real SIGMA_TRIP = 0.0,
    parameter real DT = 0.5,
    parameter real VSUPPLY = 1.2,
    parameter bit  UNTRIMMED = 1'b1,          // run the uncalibrated copy beside it
    parameter int  UNTRIMMED_CODE = NOMINAL_CODE,
    parameter real STEP_NS = 3000.0           // length of the recorded step response
);

    localparam real T_CLK = 50.0;
    localparam real T_RESET = 200.0;          // reset release, as in the transistor benches
    localparam real V_INPUT_STEP = 10e-3;     // differential

    real vdd = VSUPPLY, vss = 0.0, iref = 10e-6;
    real inp, inn;
    real outp, outn, vcm;
    real outp_untrimmed, outn_untrimmed, vcm_untrimmed;
    logic clk = 1'b0, rstn = 1'b0;
    logic comp, comp_untrimmed;
    logic [4:0] code;
    logic rsti, integ, chop, strobe, done;

    // FILTER UNDER CALIBRATION
    lpf_top #(
        .GM(GM), .A0(A0), .T_EXCESS(T_EXCESS), .SHARE_AX(SHARE_AX), .SHARE_AY(SHARE_AY),
        .SHARE_BX(SHARE_BX), .SHARE_BY(SHARE_BY), .NOMINAL_CODE(NOMINAL_CODE),
        .C_AX(C_AX), .C_AY(C_AY), .C_BX(C_BX), .C_BY(C_BY),
        .REPLICA_C0(REPLICA_C0), .C_REPLICA(C_REPLICA), .LSB(LSB), .TRIM(TRIM), .V_STEP(V_STEP),
        .V_REF(V_REF), .RAMP_GAIN(RAMP_GAIN), .C_LOSS(C_LOSS), .TRIP(TRIP), .T_DECIDE(T_DECIDE), .SEED(SEED),
        .SIGMA_FILTER(SIGMA_FILTER), .SIGMA_RAMP(SIGMA_RAMP), .SIGMA_LADDER(SIGMA_LADDER),
        .SIGMA_TRIP(SIGMA_TRIP), .DT(DT)
    ) dut (
        .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn), .VCM(vcm),
        .IREF(iref), .CODE(code), .RSTI(rsti), .INTEG(integ), .CHOP(chop), .STROBE(strobe),
        .COMP(comp)
    );

    lpf_cal_ctrl controller (
        .CLK(clk), .RSTN(rstn), .COMP(comp), .CODE(code), .RSTI(rsti), .INTEG(integ),
        .CHOP(chop), .STROBE(strobe), .DONE(done)
    );

    // SAME DRAW AT THE NOMINAL CODE, NEVER CALIBRATED
    generate
        if (UNTRIMMED) begin : copy
            lpf_top #(
                .GM(GM), .A0(A0), .T_EXCESS(T_EXCESS), .SHARE_AX(SHARE_AX), .SHARE_AY(SHARE_AY),
                .SHARE_BX(SHARE_BX), .SHARE_BY(SHARE_BY), .NOMINAL_CODE(NOMINAL_CODE),
                .C_AX(C_AX), .C_AY(C_AY), .C_BX(C_BX), .C_BY(C_BY),
                .REPLICA_C0(REPLICA_C0), .C_REPLICA(C_REPLICA), .LSB(LSB), .TRIM(TRIM), .V_STEP(V_STEP),
                .V_REF(V_REF), .RAMP_GAIN(RAMP_GAIN), .C_LOSS(C_LOSS), .TRIP(TRIP), .T_DECIDE(T_DECIDE), .SEED(SEED),
                .SIGMA_FILTER(SIGMA_FILTER), .SIGMA_RAMP(SIGMA_RAMP), .SIGMA_LADDER(SIGMA_LADDER),
                .SIGMA_TRIP(SIGMA_TRIP), .DT(DT)
            ) untrimmed (
                .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .OUTP(outp_untrimmed), .OUTN(outn_untrimmed),
                .VCM(vcm_untrimmed), .IREF(iref), .CODE(5'(UNTRIMMED_CODE)), .RSTI(1'b1), .INTEG(1'b0),
                .CHOP(1'b0), .STROBE(1'b0), .COMP(comp_untrimmed)
            );
        end else begin : no_copy
            assign outp_untrimmed = 0.0;
            assign outn_untrimmed = 0.0;
        end
    endgenerate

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

    // CALIBRATION, THEN THE STEP RESPONSE
    // The input steps half a solver step after a filter update and every
    // sample is taken half a step after one, so each sample sees exactly one
    // more update than the last.
    integer file;
    string path;
    realtime t_done;

    initial begin
        inp = 0.66 * VSUPPLY;
        inn = 0.66 * VSUPPLY;
        #(T_RESET) rstn = 1'b1;

        fork
            @(posedge done);
            #(20 * T_RESET);
        join_any
        if (!done) begin
            $display("error: DONE did not rise");
            $finish;
        end
        t_done = $realtime;
        $display("code = %0d", code);
        $display("settled_us = %.4f", (t_done - T_RESET) / 1000.0);

        if ($test$plusargs("calibrate_only"))
            $finish;
        if (!$value$plusargs("step_file=%s", path))
            path = "step.txt";

        #(500.0);
        #(DT * ($ceil($realtime / DT) + 0.5) - $realtime);
        file = $fopen(path, "w");
        $fdisplay(file, "# time_ns v_calibrated v_untrimmed, differential, input step %g V at 0", V_INPUT_STEP);
        $fdisplay(file, "0 %.9e %.9e", outp - outn, outp_untrimmed - outn_untrimmed);
        inp = 0.66 * VSUPPLY + V_INPUT_STEP / 2;
        inn = 0.66 * VSUPPLY - V_INPUT_STEP / 2;
        for (int k = 1; k <= $rtoi(STEP_NS / DT); k++) begin
            #(DT);
            $fdisplay(file, "%.4f %.9e %.9e", k * DT, outp - outn, outp_untrimmed - outn_untrimmed);
        end
        $fclose(file);
        $display("untrimmed_code = %0d", UNTRIMMED_CODE);
        $finish;
    end

endmodule
