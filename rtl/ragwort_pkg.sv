package ragwort_pkg;

  typedef enum logic [2:0] {
    Reset   = 3'd0,
    CalBand = 3'd1,
    CalCode = 3'd2,
    Close   = 3'd3,
    Locked  = 3'd4,
    Refresh = 3'd5,
    Standby = 3'd6
  } state_e;

  localparam int unsigned CountWidth = 10;
  localparam logic [CountWidth-1:0] CountTarget = 10'd64;

  // sticky flags, in STATUS and IRQ_EN bit order
  localparam int unsigned FlagCalFail      = 0;
  localparam int unsigned FlagLossOfLock   = 1;
  localparam int unsigned FlagCloseTimeout = 2;
  localparam int unsigned FlagDroppedEdges = 3;
  localparam int unsigned Flags            = 4;

  // hold standby: the dac's refresh pulse, in ref cycles, and the preset
  // cycles with the full dac on a wake from hold. The lead is the cycles
  // that the string is on before the output path closes: the taps and the
  // tree charge from vss in about 25 ns, and at one cycle a refresh pulled
  // vint 1.7 to 2.1 LSB (the hold deck at tt). The wake preset is 8 cycles:
  // with the converter's enable in the hold deck's wake, vint was 0.09 LSB
  // from its code after 4 cycles and 0.03 LSB after 8 (tt, band 7)
  localparam int unsigned RefreshPeriod = 512;
  localparam int unsigned RefreshLead   = 8;
  localparam int unsigned RefreshWidth  = 8;
  localparam int unsigned RefreshTrail  = 1;
  localparam int unsigned HoldWakeHold  = 8;
  // cycles that the dac drives the stored code on entry to hold standby from
  // REFRESH, before the pulse's trail: REFRESH may store the code before the
  // one it last drove, a step of one LSB, which the preset takes to under
  // 1/32 LSB in 16 cycles
  localparam int unsigned StoreSettle   = 16;

endpackage
