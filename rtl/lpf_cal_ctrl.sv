// Successive-approximation search of the bank code from the replica's comparator, run once after reset.
`timescale 1ns / 1ps

module lpf_cal_ctrl #(
    parameter int SETTLE_CYCLES = 44,   // bias and common-mode loops after reset release
    parameter int BITS = 5
) (
    input  logic            CLK,
    input  logic            RSTN,
    input  logic            COMP,        // ramp passed V_REF
    output logic [BITS-1:0] CODE,
    output logic            RSTI,        // replica bank held at VCM
    output logic            INTEG,       // cell connected to the bank
    output logic            CHOP,        // input and bank crossed
    output logic            STROBE,
    output logic            DONE
);

    // TRIAL PHASES
    // One trial is six periods. The first period sets the trial bit, and the
    // bank is reset from the middle of the decide period to the middle of the
    // open period. The window's first half is the low half of the open period,
    // the gap is the whole gap period, in which the cell side is shorted and
    // the input crosses over, and the second half is the high half of the
    // close period. The strobe is in the middle of the hold period, and the
    // decision is taken at the end of the decide period.
    localparam int PHASES = 6;
    localparam int PHASE_OPEN = 1;
    localparam int PHASE_GAP = 2;
    localparam int PHASE_CLOSE = 3;
    localparam int PHASE_HOLD = 4;
    localparam int PHASE_DECIDE = 5;

    typedef enum logic [1:0] {SETTLE, SEARCH, FINISHED} state_t;

    state_t             state;
    logic [5:0]         settle_count;
    logic [2:0]         phase;
    logic [2:0]         bit_index;
    logic [BITS-1:0]    result;              // bits already decided
    logic [BITS-1:0]    kept;
    logic               window_span;         // window opening to its close
    logic               second_half;         // high half of the close period

    assign kept = result | (COMP ? (BITS'(1) << bit_index) : '0);

    // One half of the window is a low phase of the clock and the other a high
    // phase, so the two add up to one period whatever the duty cycle. INTEG
    // falls for the gap as CHOP rises, a gate delay after it, so that the
    // comparator's window line (INTEG or CHOP) does not drop. CHOP and
    // second_half fall together only while window_span holds INTEG low, so
    // INTEG cannot glitch.
    assign INTEG = window_span & (second_half | !CHOP);

    // SEQUENCE
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            state        <= SETTLE;
            settle_count <= '0;
            phase        <= '0;
            bit_index    <= 3'(BITS - 1);
            result       <= '0;
            CODE         <= '0;
            CHOP         <= 1'b0;
            second_half  <= 1'b0;
            DONE         <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (settle_count == 6'(SETTLE_CYCLES - 1)) begin
                        state <= SEARCH;
                        phase <= '0;
                        CODE  <= result | (BITS'(1) << bit_index);
                    end else begin
                        settle_count <= settle_count + 6'd1;
                    end
                end

                SEARCH: begin
                    phase <= (phase == 3'(PHASES - 1)) ? '0 : phase + 3'd1;
                    CHOP        <= (phase + 3'd1 == 3'(PHASE_GAP)) || (phase + 3'd1 == 3'(PHASE_CLOSE));
                    second_half <= (phase + 3'd1 == 3'(PHASE_CLOSE));

                    // keep the bit when the ramp passed V_REF
                    if (phase == 3'(PHASE_DECIDE)) begin
                        if (bit_index == '0) begin
                            state <= FINISHED;
                            CODE  <= kept;
                            DONE  <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            CODE      <= kept | (BITS'(1) << (bit_index - 3'd1));
                        end
                        result <= kept;
                    end
                end

                default: begin
                    CHOP        <= 1'b0;
                    second_half <= 1'b0;
                end
            endcase
        end
    end

    // MID-PERIOD EDGES
    // The reset ends and the window opens in the middle of the open period,
    // the window closes in the middle of the close period, and the strobe
    // comes a period after the close, once CHOP has fallen and the comparator's
    // plates have moved onto the held ramp.
    always_ff @(negedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            RSTI        <= 1'b1;
            window_span <= 1'b0;
            STROBE      <= 1'b0;
        end else begin
            RSTI        <= !((state == SEARCH) && (phase >= 3'(PHASE_OPEN)) && (phase <= 3'(PHASE_HOLD)));
            window_span <= (state == SEARCH) && ((phase == 3'(PHASE_OPEN)) || (phase == 3'(PHASE_GAP)));
            STROBE      <= (state == SEARCH) && (phase == 3'(PHASE_HOLD));
        end
    end

endmodule
