// Power-up gain calibration of putratio by successive approximation on the trim code of each channel.

`timescale 1ns / 1ps

module cal_sar #(
  parameter int CHANNELS = 1
) (
  input  logic                  clk,
  input  logic                  pg,      // asynchronous, low resets
  input  logic [CHANNELS-1:0]   cmp,     // 1 = output above reference
  input  logic                  iwok,    // asynchronous
  output logic [CHANNELS-1:0]   cal,
  output logic                  hold,
  output logic                  strobe,
  output logic [5*CHANNELS-1:0] trim,    // channel k in trim[5k+4:5k]
  output logic                  done,
  output logic [CHANNELS-1:0]   rail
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

  // CHANNEL FLAGS
  logic [CHANNELS-1:0] calibrated;   // set at the end of the search, cleared by PG low

  assign done = &calibrated;

  // DECISIONS
  logic [2:0]               bit_index;
  logic [CHANNELS-1:0][4:0] decided;

  for (genvar k = 0; k < CHANNELS; k++) begin : channel
    assign decided[k] = cmp[k] ? trim[5*k +: 5] & ~(5'd1 << bit_index) : trim[5*k +: 5];
  end

  // SEQUENCER
  // One sequencer steps every channel at once. A search drives CAL and moves the code only
  // on the channels whose flag is clear, and the others keep their code in normal mode.
  state_t     state;
  logic [3:0] count;

  always_ff @(posedge clk or negedge pg) begin
    if (!pg) begin
      state      <= IDLE;
      count      <= '0;
      bit_index  <= 3'd4;
      trim       <= {CHANNELS{UNITY}};
      cal        <= '0;
      hold       <= 1'b1;
      strobe     <= 1'b0;
      calibrated <= '0;
      rail       <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (pg_sync) begin
            cal   <= ~calibrated;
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

          // The latch outputs are read only here, at the edge that ends the strobe cycle.
          if (count == STROBE_CYCLE) begin
            strobe <= 1'b0;
            hold   <= 1'b1;
            for (int k = 0; k < CHANNELS; k++) begin
              if (cal[k]) begin
                if (bit_index == 3'd0) begin
                  trim[5*k +: 5] <= decided[k];
                  rail[k]        <= (decided[k] == 5'd0) || (decided[k] == 5'd31);
                  calibrated[k]  <= 1'b1;
                end else begin
                  trim[5*k +: 5] <= decided[k] | (5'd1 << (bit_index - 3'd1));
                end
              end
            end
            if (bit_index == 3'd0) begin
              cal   <= '0;
              state <= FINISHED;
            end else begin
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
