// Q-code search for the lna915 test mode.
//
// While TEST is high we step the tank's Q code up from QCODE, kick the tank
// once per step and watch the envelope detector for the rest of the step. The
// first step that sees DET ends the search, and the result {found, code} is
// shifted out on SDO under DONE. With TEST low or PD high the block is held in
// reset and passes QCODE straight through to QSEL.

`timescale 1ns / 1ps

module test_ctrl (
    input  logic       clk,
    input  logic       test,
    input  logic       pd,
    input  logic [4:0] qcode,
    input  logic       det,
    output logic [4:0] qsel,
    output logic       kick,
    output logic       sdo,
    output logic       done
);

    localparam logic [4:0] SETTLE_CLOCKS = 5'd4;
    localparam logic [4:0] STEP_CLOCKS   = 5'd28;
    localparam logic [4:0] LAST_CODE     = 5'd31;

    localparam logic [1:0] IDLE   = 2'b00;
    localparam logic [1:0] SEARCH = 2'b01;
    localparam logic [1:0] FINISH = 2'b10;

    // Reset synchroniser
    // Power-down resets the logic as TEST low does, and its release is
    // synchronised by the same two flops.
    logic [1:0] reset_sync;
    logic       reset_n;
    wire        run = test & ~pd;

    always_ff @(posedge clk or negedge run) begin
        if (!run) reset_sync <= 2'b00;
        else      reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // DET synchroniser
    logic [1:0] det_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) det_sync <= 2'b00;
        else          det_sync <= {det_sync[0], det};
    end

    // Search state
    // Keep the binary encoding so that the recovery of the unused state to
    // IDLE is not lost to one-hot recoding.
    (* fsm_encoding = "none" *) logic [1:0] state;
    logic       loaded;
    logic [4:0] code;
    logic [4:0] step_count;
    logic [5:0] result;

    wire step_end = (step_count >= STEP_CLOCKS - 5'd1);
    wire watching = (step_count >= SETTLE_CLOCKS);
    wire seen     = watching && det_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            loaded     <= 1'b0;
            code       <= 5'd0;
            step_count <= 5'd0;
            kick       <= 1'b0;
            done       <= 1'b0;
            result     <= 6'd0;
        end else begin
            kick   <= 1'b0;
            result <= {result[4:0], 1'b0};

            case (state)
                IDLE: begin
                    code       <= qcode;
                    loaded     <= 1'b1;
                    step_count <= 5'd0;
                    state      <= SEARCH;
                end

                SEARCH: begin
                    if (seen || (step_end && code == LAST_CODE)) begin
                        done   <= 1'b1;
                        result <= {seen, code};
                        state  <= FINISH;
                    end else if (step_end) begin
                        code       <= code + 5'd1;
                        step_count <= 5'd0;
                    end else begin
                        step_count <= step_count + 5'd1;
                        kick       <= (step_count == SETTLE_CLOCKS - 5'd1);
                    end
                end

                FINISH: state <= FINISH;

                default: state <= IDLE;
            endcase
        end
    end

    // Outputs
    // QSEL must follow QCODE through reset because the tank takes its Q code
    // from this block in normal mode as well.
    assign qsel = loaded ? code : qcode;
    assign sdo  = result[5];

endmodule
