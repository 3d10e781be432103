// Register block

`timescale 1ps/1ps

module registers (
  // Bus
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  input  logic        strap_n31,
  input  logic        amp_ok,

  // Controls in the CKR domain
  input  logic        ckr,
  output logic        enable,
  output logic        n31,
  output logic        restart,
  output logic        gear_override,
  output logic        gear_forced,
  output logic        scale_override,
  output logic [9:0]  scale_forced,
  output logic        trade_override,
  output logic [7:0]  trade_forced,

  // Read-back from the CKR domain
  input  logic [2:0]  state,
  input  logic        gear,
  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic        calibrated,
  input  logic [4:0]  coarse,
  input  logic [7:0]  fine,
  input  logic [15:0] gain,
  input  logic [9:0]  scale,
  input  logic [7:0]  trade,
  input  logic [9:0]  band_count,
  input  logic [7:0]  cycles_up,
  input  logic [7:0]  cycles_down,
  input  logic        lock_toggle,
  input  logic        lol_toggle,
  input  logic        cal_fail_toggle,

  // Flags from the watchdog domain
  input  logic        lor,
  input  logic        lor_toggle,
  input  logic        hold
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] SCALE_OVERRIDE = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] FLAGS = 4'h3;
  localparam logic [3:0] CODES = 4'h4;
  localparam logic [3:0] GAIN = 4'h5;
  localparam logic [3:0] SCALE = 4'h6;
  localparam logic [3:0] TRADE = 4'h7;
  localparam logic [3:0] BAND_COUNT = 4'h8;
  localparam logic [3:0] RUNS = 4'h9;
  localparam logic [3:0] TRADE_OVERRIDE = 4'hA;
  localparam logic [2:0] HOLD = 3'd6;
  localparam logic [2:0] CAL_FAIL = 3'd7;
  localparam int SNAPSHOT_BITS = 82;
  localparam int TRANSFER_BITS = 26;
  localparam logic [7:0] TRADE_NOMINAL = 8'd136;

  // Bus side
  logic                       write;
  logic                       bus_enable;
  logic                       bus_n_written;
  logic                       bus_n_value;
  logic                       bus_gear_override;
  logic                       bus_gear_forced;
  logic                       bus_scale_override;
  logic [9:0]                 bus_scale_forced;
  logic                       bus_trade_override;
  logic [7:0]                 bus_trade_forced;
  logic                       bus_restart;
  logic [TRANSFER_BITS - 1:0] bus_config;
  logic                       transfer_pending;
  logic [TRANSFER_BITS - 1:0] transfer;
  logic                       transfer_request;
  logic [1:0]                 transfer_acknowledge_sync;
  logic                       request;
  logic [1:0]                 acknowledge_sync;
  logic [SNAPSHOT_BITS - 1:0] shown;
  logic [3:0]                 sticky;
  logic [2:0]                 lock_sync;
  logic [2:0]                 lol_sync;
  logic [2:0]                 cal_fail_sync;
  logic [2:0]                 lor_event_sync;
  logic [1:0]                 lor_sync;
  logic [1:0]                 hold_sync;
  logic [1:0]                 amp_ok_sync;
  logic [3:0]                 events;
  logic                       lor_seen;
  logic                       hold_seen;
  logic                       amp_ok_seen;
  logic [15:0]                control_word;
  logic [15:0]                status_word;
  logic [15:0]                read_word;

  // CKR side
  logic [1:0]                 transfer_request_sync;
  logic                       transfer_acknowledge;
  logic                       n_written;
  logic                       n_value;
  logic [1:0]                 request_sync;
  logic                       acknowledge;
  logic [SNAPSHOT_BITS - 1:0] snapshot;

  // Shown fields
  logic [2:0]                 shown_state;
  logic                       shown_gear;
  logic                       shown_lock;
  logic                       shown_lol;
  logic                       shown_cal_fail;
  logic                       shown_calibrated;
  logic                       shown_n31;
  logic [4:0]                 shown_coarse;
  logic [7:0]                 shown_fine;
  logic [15:0]                shown_gain;
  logic [9:0]                 shown_scale;
  logic [7:0]                 shown_trade;
  logic [9:0]                 shown_band_count;
  logic [7:0]                 shown_cycles_up;
  logic [7:0]                 shown_cycles_down;

  assign write = psel && penable && pwrite;
  assign bus_config = {bus_enable, bus_n_written, bus_n_value, bus_gear_override, bus_gear_forced,
                       bus_scale_override, bus_scale_forced, bus_trade_override, bus_trade_forced,
                       bus_restart};
  assign lor_seen = lor_sync[1];
  assign hold_seen = hold_sync[1];
  assign amp_ok_seen = amp_ok_sync[1];
  assign events = {cal_fail_sync[2] != cal_fail_sync[1], lor_event_sync[2] != lor_event_sync[1],
                   lol_sync[2] != lol_sync[1], lock_sync[2] != lock_sync[1]};

  // Take writes, synchronise the flags and copy each new snapshot
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      bus_enable <= 1'b1;
      bus_n_written <= 1'b0;
      bus_n_value <= 1'b0;
      bus_gear_override <= 1'b0;
      bus_gear_forced <= 1'b0;
      bus_scale_override <= 1'b0;
      bus_scale_forced <= 10'd256;
      bus_trade_override <= 1'b0;
      bus_trade_forced <= TRADE_NOMINAL;
      bus_restart <= 1'b0;
      transfer_pending <= 1'b0;
      transfer <= {1'b1, 5'd0, 10'd256, 1'b0, TRADE_NOMINAL, 1'b0};
      transfer_request <= 1'b0;
      transfer_acknowledge_sync <= '0;
      request <= 1'b0;
      acknowledge_sync <= '0;
      shown <= '0;
      sticky <= '0;
      lock_sync <= '0;
      lol_sync <= '0;
      cal_fail_sync <= '0;
      lor_event_sync <= '0;
      lor_sync <= '0;
      hold_sync <= '0;
      amp_ok_sync <= '0;
    end else begin
      lock_sync <= {lock_sync[1:0], lock_toggle};
      lol_sync <= {lol_sync[1:0], lol_toggle};
      cal_fail_sync <= {cal_fail_sync[1:0], cal_fail_toggle};
      lor_event_sync <= {lor_event_sync[1:0], lor_toggle};
      lor_sync <= {lor_sync[0], lor};
      hold_sync <= {hold_sync[0], hold};
      amp_ok_sync <= {amp_ok_sync[0], amp_ok};
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      transfer_acknowledge_sync <= {transfer_acknowledge_sync[0], transfer_acknowledge};

      if (acknowledge_sync[1] == request) begin
        shown <= snapshot;
        request <= !request;
      end

      // Send the controls by request and acknowledge, one set at a time.
      // Writes made while CKR is stopped wait here, and the set sent next
      // holds the last of them. A write in the cycle that starts a transfer
      // marks the next one pending below.
      if (transfer_request && transfer_acknowledge_sync[1]) begin
        transfer_request <= 1'b0;
      end else if (!transfer_request && !transfer_acknowledge_sync[1] && transfer_pending) begin
        transfer <= bus_config;
        transfer_request <= 1'b1;
        transfer_pending <= 1'b0;
        bus_restart <= 1'b0;
      end

      // Take writes
      if (write && paddr == CONTROL) begin
        bus_enable <= pwdata[0];
        bus_n_written <= 1'b1;
        bus_n_value <= pwdata[1];
        bus_gear_override <= pwdata[3];
        bus_gear_forced <= pwdata[4];
        bus_scale_override <= pwdata[5];
        bus_trade_override <= pwdata[6];
        transfer_pending <= 1'b1;
        if (pwdata[2])
          bus_restart <= 1'b1;
      end
      if (write && paddr == SCALE_OVERRIDE) begin
        bus_scale_forced <= pwdata[9:0];
        transfer_pending <= 1'b1;
      end
      if (write && paddr == TRADE_OVERRIDE) begin
        bus_trade_forced <= pwdata[7:0];
        transfer_pending <= 1'b1;
      end

      // Set a flag on its event ahead of a clear in the same cycle
      if (write && paddr == FLAGS)
        sticky <= (sticky & ~pwdata[3:0]) | events;
      else
        sticky <= sticky | events;
    end
  end

  // Read back
  assign {shown_state, shown_gear, shown_lock, shown_lol, shown_cal_fail, shown_calibrated,
          shown_n31, shown_coarse, shown_fine, shown_gain, shown_scale, shown_trade,
          shown_band_count, shown_cycles_up, shown_cycles_down} = shown;

  always_comb begin
    control_word = {9'd0, bus_trade_override, bus_scale_override, bus_gear_forced, bus_gear_override, 1'b0,
                    bus_n_written ? bus_n_value : strap_n31, bus_enable};
    status_word = {5'd0, shown_n31, amp_ok_seen, shown_calibrated, shown_cal_fail,
                   lor_seen, shown_lol, shown_lock, shown_gear,
                   hold_seen && shown_state != CAL_FAIL ? HOLD : shown_state};
    case (paddr)
      CONTROL:        read_word = control_word;
      SCALE_OVERRIDE: read_word = {6'd0, bus_scale_forced};
      STATUS:         read_word = status_word;
      FLAGS:          read_word = {12'd0, sticky};
      CODES:          read_word = {3'd0, shown_coarse, shown_fine};
      GAIN:           read_word = shown_gain;
      SCALE:          read_word = {6'd0, shown_scale};
      TRADE:          read_word = {8'd0, shown_trade};
      BAND_COUNT:     read_word = {6'd0, shown_band_count};
      RUNS:           read_word = {shown_cycles_down, shown_cycles_up};
      TRADE_OVERRIDE: read_word = {8'd0, bus_trade_forced};
      default:        read_word = 16'd0;
    endcase
  end

  assign prdata = rst_n && psel && !pwrite ? read_word : 16'd0;

  // Take each transfer set once its request has passed the synchroniser.
  // The set stays still until the bus side sees the acknowledge.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      transfer_request_sync <= '0;
      transfer_acknowledge <= 1'b0;
      restart <= 1'b0;
      enable <= 1'b1;
      n_written <= 1'b0;
      n_value <= 1'b0;
      gear_override <= 1'b0;
      gear_forced <= 1'b0;
      scale_override <= 1'b0;
      scale_forced <= 10'd256;
      trade_override <= 1'b0;
      trade_forced <= TRADE_NOMINAL;
      request_sync <= '0;
      acknowledge <= 1'b0;
      snapshot <= '0;
    end else begin
      transfer_request_sync <= {transfer_request_sync[0], transfer_request};
      request_sync <= {request_sync[0], request};

      // Pulse restart for one cycle when the set carries one
      restart <= 1'b0;
      if (transfer_request_sync[1] && !transfer_acknowledge) begin
        {enable, n_written, n_value, gear_override, gear_forced, scale_override, scale_forced,
         trade_override, trade_forced, restart} <= transfer;
        transfer_acknowledge <= 1'b1;
      end else if (!transfer_request_sync[1]) begin
        transfer_acknowledge <= 1'b0;
      end

      // Hold the snapshot still from the acknowledge to the next request
      if (request_sync[1] != acknowledge) begin
        acknowledge <= request_sync[1];
        snapshot <= {state, gear, lock, lol, cal_fail, calibrated, n31, coarse, fine, gain,
                     scale, trade, band_count, cycles_up, cycles_down};
      end
    end
  end

  assign n31 = n_written ? n_value : strap_n31;

endmodule
