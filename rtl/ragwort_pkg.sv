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

endpackage
