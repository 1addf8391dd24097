// Power-up gain calibration of putratio by successive approximation on the trim code.

`timescale 1ns / 1ps

module cal_sar (
  input  logic       clk,
  input  logic       pg,      // asynchronous, low resets
  input  logic       cmp,     // 1 = output above reference
  input  logic       iwok,    // asynchronous
  output logic       cal,
  output logic       hold,
  output logic       strobe,
  output logic [4:0] trim,
  output logic       done,
  output logic       rail
);

  localparam logic [4:0] UNITY = 5'd16;
  localparam logic [2:0] SETTLE_LAST = 3'd7;     // 8 cycles after the switch-over
  localparam logic [3:0] HOLD_LAST = 4'd11;      // 12 cycles held at mid-rail
  localparam logic [3:0] INTEGRATE_LAST = 4'd14; // 3 cycles integrating
  localparam logic [3:0] STROBE_CYCLE = 4'd15;

  typedef enum logic [2:0] {IDLE, WAIT_IW, SETTLE, SEARCH, FINISHED} state_t;

  // SYNCHRONISERS
  logic pg_meta, pg_sync;
  logic iwok_meta, iwok_sync;

  always_ff @(posedge clk or negedge pg) begin
    if (!pg) begin
      pg_meta   <= 1'b0;
      pg_sync   <= 1'b0;
      iwok_meta <= 1'b0;
      iwok_sync <= 1'b0;
    end else begin
      pg_meta   <= 1'b1;
      pg_sync   <= pg_meta;
      iwok_meta <= iwok;
      iwok_sync <= iwok_meta;
    end
  end

  // SEQUENCER
  state_t     state;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [4:0] decided;

  always_comb begin
    decided = trim;
    if (cmp) decided[bit_index] = 1'b0;
  end

  always_ff @(posedge clk or negedge pg) begin
    if (!pg) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 3'd4;
      trim      <= UNITY;
      cal       <= 1'b0;
      hold      <= 1'b1;
      strobe    <= 1'b0;
      done      <= 1'b0;
      rail      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (pg_sync) begin
            cal   <= 1'b1;
            count <= '0;
            if (iwok_sync) state <= SETTLE;
            else state <= WAIT_IW;
          end
        end

        WAIT_IW: begin
          if (iwok_sync) begin
            count <= '0;
            state <= SETTLE;
          end
        end

        SETTLE: begin
          count <= count + 4'd1;
          if (count[2:0] == SETTLE_LAST) begin
            count <= '0;
            state <= SEARCH;
          end
        end

        SEARCH: begin
          count <= count + 4'd1;
          if (count == HOLD_LAST) hold <= 1'b0;
          if (count == INTEGRATE_LAST) strobe <= 1'b1;

          // The latch output is read only here, at the edge that ends the strobe cycle.
          if (count == STROBE_CYCLE) begin
            strobe <= 1'b0;
            hold   <= 1'b1;
            if (bit_index == 3'd0) begin
              trim  <= decided;
              cal   <= 1'b0;
              done  <= 1'b1;
              rail  <= (decided == 5'd0) || (decided == 5'd31);
              state <= FINISHED;
            end else begin
              trim      <= decided | (5'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
          end
        end

        FINISHED: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
