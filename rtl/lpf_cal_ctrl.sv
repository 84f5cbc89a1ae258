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
    output logic            INTEG,       // integration window
    output logic            CHOP,
    output logic            STROBE,
    output logic            DONE
);

    // TRIAL PHASES
    // One trial is six periods: three of bank reset (the first also sets the
    // trial bit), one of integration, one of hold with the strobe in its middle,
    // and one in which the decision is taken.
    localparam int PHASES = 6;
    localparam int PHASE_WINDOW = 3;
    localparam int PHASE_HOLD = 4;
    localparam int PHASE_DECIDE = 5;

    typedef enum logic [1:0] {SETTLE, SEARCH, FINISHED} state_t;

    state_t             state;
    logic [5:0]         settle_count;
    logic [2:0]         phase;
    logic [2:0]         bit_index;
    logic [BITS-1:0]    result;              // bits already decided
    logic [BITS-1:0]    kept;

    assign kept = result | (COMP ? (BITS'(1) << bit_index) : '0);

    // SEQUENCE
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            state        <= SETTLE;
            settle_count <= '0;
            phase        <= '0;
            bit_index    <= 3'(BITS - 1);
            result       <= '0;
            CODE         <= '0;
            RSTI         <= 1'b1;
            INTEG        <= 1'b0;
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
                    RSTI  <= (phase + 3'd1 != 3'(PHASE_WINDOW)) && (phase + 3'd1 != 3'(PHASE_HOLD));
                    INTEG <= (phase + 3'd1 == 3'(PHASE_WINDOW));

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
                    RSTI  <= 1'b1;
                    INTEG <= 1'b0;
                end
            endcase
        end
    end

    // MID-PERIOD EDGES
    // The chop falls in the middle of the window and the strobe half a period
    // after the window closes, so both are taken on the falling edge.
    always_ff @(negedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            CHOP   <= 1'b0;
            STROBE <= 1'b0;
        end else begin
            CHOP   <= INTEG;
            STROBE <= (state == SEARCH) && (phase == 3'(PHASE_HOLD));
        end
    end

endmodule
