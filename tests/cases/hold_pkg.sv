package hold_case_pkg;

  localparam int unsigned CountWidth = 10;

  // refresh schedule, with a sized literal and a wider lead than the logic's
  localparam int unsigned RefreshPeriod = 10'd512;
  localparam int unsigned RefreshLead   = 2;
  localparam int unsigned RefreshWidth  = 8;
  localparam int unsigned RefreshTrail  = 1;
  localparam logic [4:0]  HoldWakeHold  = 5'd4;

endpackage
