// Real-number model of the calibrated channel-select filter, with the ports of the transistor-level lpf_top.
`timescale 1ns / 1ps

// The defaults are the tt figures of the model bench (signoff sim
// signoff/lpf.toml model_cal --corner tt, lpf_gm extracted, other blocks
// schematic). The node shares, the nominal code and the replica's bank have
// no defaults: they are lpf_top's own settings, and the model bench passes
// them.
module lpf_top #(
    // TRANSCONDUCTOR
    parameter real GM = 128.1e-6,         // S, short-circuit output current over differential input
    parameter real A0 = 138.5,            // Gm over the output conductance
    parameter real T_EXCESS = 0.354,      // ns, excess phase at 10 MHz taken as a lag

    // NODE SHARES PER SIDE (F) AND THE CODE AT WHICH THEY HOLD
    parameter real SHARE_AX,
    parameter real SHARE_AY,
    parameter real SHARE_BX,
    parameter real SHARE_BY,
    parameter int  NOMINAL_CODE,

    // NODE CAPACITANCE PER SIDE AT THE NOMINAL CODE (F)
    parameter real C_AX = 2.252e-12,
    parameter real C_AY = 7.380e-12,
    parameter real C_BX = 5.308e-12,
    parameter real C_BY = 3.057e-12,      // with the 0.5 pF load of each output
    parameter real LSB = 0.02401,         // bank step over the node's share

    // REPLICA BANK, MIM ONLY (F PER SIDE)
    parameter real REPLICA_C0,            // share: replica_c0 / (1 + replica_excess)
    parameter real C_REPLICA,             // at the nominal code, untrimmed
    parameter real TRIM,                  // fixed part, quarter LSB steps

    // LADDER AT IREF = 10 uA (V, differential)
    parameter real V_STEP = 47.25e-3,
    parameter real V_REF = 148.49e-3,

    // REPLICA AND COMPARATOR
    parameter real RAMP_GAIN = 0.958,     // held ramp over the ideal integrator's
    parameter real C_LOSS = 0.403e-12,    // F per side, takes charge beside the MIM
    parameter real TRIP = 1.2e-6,         // V, input-referred offset at the strobe
    parameter real T_DECIDE = 0.487,      // ns, decision delay from the trip bench
    parameter real TAU_LATCH = 0.05,      // ns, regeneration time constant

    // MISMATCH, RELATIVE SIGMAS EXCEPT TRIP (SEED 0 DRAWS NOTHING)
    parameter int  SEED = 0,
    parameter real SIGMA_FILTER = 0.0,    // gm/C of the filter at a held code
    parameter real SIGMA_RAMP = 0.0,      // replica's held ramp
    parameter real SIGMA_LADDER = 0.0,    // V_REF over V_STEP
    parameter real SIGMA_TRIP = 0.0,      // V

    // SOLVER
    parameter real DT = 0.5               // ns, fixed step of the filter's integrators
) (
    input  real        VDD,
    input  real        VSS,
    input  real        INP,
    input  real        INN,
    output real        OUTP,
    output real        OUTN,
    output real        VCM,
    input  real        IREF,                  // A, bench reference current
    input  logic [4:0] CODE,
    input  logic       RSTI,
    input  logic       INTEG,
    input  logic       CHOP,
    input  logic       STROBE,
    output logic       COMP
);

    localparam real IREF_NOMINAL = 10e-6;

    // MISMATCH DRAW
    real filter_scale = 1.0;
    real ramp_scale = 1.0;
    real ladder_scale = 1.0;
    real trip = TRIP;

    // Each draw is a unit normal in steps of 1e-6.
    integer seed = SEED;

    initial begin
        if (SEED != 0) begin
            filter_scale = 1.0 + SIGMA_FILTER * $dist_normal(seed, 0, 1000000) / 1.0e6;
            ramp_scale = 1.0 + SIGMA_RAMP * $dist_normal(seed, 0, 1000000) / 1.0e6;
            ladder_scale = 1.0 + SIGMA_LADDER * $dist_normal(seed, 0, 1000000) / 1.0e6;
            trip = TRIP + SIGMA_TRIP * $dist_normal(seed, 0, 1000000) / 1.0e6;
        end
    end

    // BANKS
    function automatic real node_cap(real c_nominal, real share, logic [4:0] code);
        return c_nominal + (real'(code) - NOMINAL_CODE) * LSB * share;
    endfunction

    real c_ax, c_ay, c_bx, c_by, c_replica;

    assign c_ax = node_cap(C_AX, SHARE_AX, CODE);
    assign c_ay = node_cap(C_AY, SHARE_AY, CODE);
    assign c_bx = node_cap(C_BX, SHARE_BX, CODE);
    assign c_by = node_cap(C_BY, SHARE_BY, CODE);
    assign c_replica = node_cap(C_REPLICA + 0.25 * TRIM * LSB * REPLICA_C0, REPLICA_C0, CODE);

    // FILTER
    // Differential node voltages. Each node obeys (C/2) dv/dt = sum of Gm
    // times its inputs less v Gm/A0 for every cell whose output sits on it.
    // Each cell sees its input T_EXCESS earlier, its excess phase, taken on
    // the line through the node's last two values (the *_early values).
    // Node x is updated before node y in each step and y sees the new x,
    // which keeps the resonator's energy where forward Euler would pump it.
    real v_in = 0.0, v_ax = 0.0, v_ay = 0.0, v_bx = 0.0, v_by = 0.0;
    real last_in = 0.0, last_ax = 0.0, last_ay = 0.0, last_bx = 0.0, last_by = 0.0;
    real in_early, ax_early, ay_early, bx_early, by_early;
    real gm, g_out, step_s, late;

    always #(DT) begin
        gm = GM * filter_scale;
        g_out = gm / A0;
        step_s = DT * 1.0e-9;
        late = T_EXCESS / DT;

        last_in = v_in;
        v_in = INP - INN;
        in_early = v_in - late * (v_in - last_in);

        // section A: input, feedback and damping into x, forward into y
        ax_early = v_ax - late * (v_ax - last_ax);
        ay_early = v_ay - late * (v_ay - last_ay);
        last_ax = v_ax;
        v_ax = v_ax + step_s / (c_ax / 2) * (gm * (in_early - ay_early - ax_early) - 3 * g_out * v_ax);
        ax_early = v_ax - late * (v_ax - last_ax);
        last_ay = v_ay;
        v_ay = v_ay + step_s / (c_ay / 2) * (gm * ax_early - g_out * v_ay);
        ay_early = v_ay - late * (v_ay - last_ay);

        // section B
        bx_early = v_bx - late * (v_bx - last_bx);
        by_early = v_by - late * (v_by - last_by);
        last_bx = v_bx;
        v_bx = v_bx + step_s / (c_bx / 2) * (gm * (ay_early - by_early - bx_early) - 3 * g_out * v_bx);
        bx_early = v_bx - late * (v_bx - last_bx);
        last_by = v_by;
        v_by = v_by + step_s / (c_by / 2) * (gm * bx_early - g_out * v_by);
    end

    assign VCM = 0.66 * (VDD - VSS) + VSS;
    assign OUTP = VCM + v_by / 2;
    assign OUTN = VCM - v_by / 2;

    // LADDER
    real v_step, v_ref;
    assign v_step = V_STEP * IREF / IREF_NOMINAL;
    assign v_ref = V_REF * ladder_scale * IREF / IREF_NOMINAL;

    // REPLICA
    // The bank is shorted while RSTI is high, integrates Gm V_STEP over
    // (C/2) through the window, and holds its ramp until the next reset. The
    // cell's outputs, the switches and the comparator share the charge as
    // C_LOSS beside the MIM. The chopper cancels the cell's own offset, so it
    // does not appear here.
    real ramp = 0.0;
    realtime window_open;

    always @(posedge INTEG) window_open = $realtime;

    always @(negedge INTEG)
        if (!RSTI)
            ramp = ramp + RAMP_GAIN * ramp_scale * GM * v_step * ($realtime - window_open) * 1.0e-9
                / ((c_replica + C_LOSS) / 2);

    always @(posedge RSTI) ramp = 0.0;

    // COMPARATOR
    // The latch regenerates from the overdrive at the strobe, TAU_LATCH
    // longer for every e-fold below 1 mV. A decision later than the
    // controller's sampling edge leaves the previous one on COMP, as the SR
    // latch does.
    real overdrive, decision_ns;

    initial COMP = 1'b0;

    always @(posedge STROBE) begin
        overdrive = ramp - v_ref - trip;
        if (overdrive != 0.0) begin
            decision_ns = T_DECIDE;
            if ($abs(overdrive) < 1.0e-3)
                decision_ns = T_DECIDE + TAU_LATCH * $ln(1.0e-3 / $abs(overdrive));
            COMP <= #(decision_ns) (overdrive > 0.0);
        end
    end

endmodule
