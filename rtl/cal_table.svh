// written by tools/cal_table.tcl from ring_table.txt and K = 9.15; do not edit
function automatic logic [8:0] threshold(input logic [4:0] trial);
  case (trial)
    5'd0: threshold = 9'd126;
    5'd1: threshold = 9'd126;
    5'd2: threshold = 9'd124;
    5'd3: threshold = 9'd123;
    5'd4: threshold = 9'd122;
    5'd5: threshold = 9'd122;
    5'd6: threshold = 9'd121;
    5'd7: threshold = 9'd121;
    5'd8: threshold = 9'd120;
    5'd9: threshold = 9'd120;
    5'd10: threshold = 9'd120;
    5'd11: threshold = 9'd119;
    5'd12: threshold = 9'd119;
    5'd13: threshold = 9'd119;
    5'd14: threshold = 9'd119;
    5'd15: threshold = 9'd119;
    5'd16: threshold = 9'd119;
    5'd17: threshold = 9'd119;
    5'd18: threshold = 9'd119;
    5'd19: threshold = 9'd118;
    5'd20: threshold = 9'd118;
    5'd21: threshold = 9'd118;
    5'd22: threshold = 9'd118;
    5'd23: threshold = 9'd118;
    5'd24: threshold = 9'd118;
    5'd25: threshold = 9'd118;
    5'd26: threshold = 9'd118;
    5'd27: threshold = 9'd118;
    5'd28: threshold = 9'd118;
    5'd29: threshold = 9'd118;
    5'd30: threshold = 9'd118;
    5'd31: threshold = 9'd118;
    default: threshold = 9'd0;
  endcase
endfunction
