// SAR DAC weights

package sar_pkg;

  // Unit weights, one side
  localparam int unsigned W0 = 1;
  localparam int unsigned W1 = 1;
  localparam int unsigned W2 = 2;
  localparam int unsigned W3 = 3;
  localparam int unsigned W4 = 6;
  localparam int unsigned W5 = 12;
  localparam int unsigned W6 = 22;
  localparam int unsigned W7 = 40;
  localparam int unsigned W8 = 74;
  localparam int unsigned W9 = 138;
  localparam int unsigned W10 = 254;
  localparam int unsigned W11 = 472;

  // High halves
  localparam int unsigned H1 = 1;
  localparam int unsigned H2 = 1;
  localparam int unsigned H3 = 2;
  localparam int unsigned H4 = 3;
  localparam int unsigned H5 = 6;
  localparam int unsigned H6 = 11;
  localparam int unsigned H7 = 20;
  localparam int unsigned H8 = 37;
  localparam int unsigned H9 = 69;
  localparam int unsigned H10 = 127;
  localparam int unsigned H11 = 236;

  // Low halves
  localparam int unsigned L1 = 0;
  localparam int unsigned L2 = 1;
  localparam int unsigned L3 = 1;
  localparam int unsigned L4 = 3;
  localparam int unsigned L5 = 6;
  localparam int unsigned L6 = 11;
  localparam int unsigned L7 = 20;
  localparam int unsigned L8 = 37;
  localparam int unsigned L9 = 69;
  localparam int unsigned L10 = 127;
  localparam int unsigned L11 = 236;

  // Largest code
  localparam int unsigned CODE_MAX = 1023;

  function automatic int unsigned weight(input int unsigned index);
    case (index)
      0: weight = W0;
      1: weight = W1;
      2: weight = W2;
      3: weight = W3;
      4: weight = W4;
      5: weight = W5;
      6: weight = W6;
      7: weight = W7;
      8: weight = W8;
      9: weight = W9;
      10: weight = W10;
      11: weight = W11;
      default: weight = 0;
    endcase
  endfunction

  function automatic int unsigned high_half(input int unsigned index);
    case (index)
      1: high_half = H1;
      2: high_half = H2;
      3: high_half = H3;
      4: high_half = H4;
      5: high_half = H5;
      6: high_half = H6;
      7: high_half = H7;
      8: high_half = H8;
      9: high_half = H9;
      10: high_half = H10;
      11: high_half = H11;
      default: high_half = 0;
    endcase
  endfunction

  function automatic int unsigned low_half(input int unsigned index);
    case (index)
      1: low_half = L1;
      2: low_half = L2;
      3: low_half = L3;
      4: low_half = L4;
      5: low_half = L5;
      6: low_half = L6;
      7: low_half = L7;
      8: low_half = L8;
      9: low_half = L9;
      10: low_half = L10;
      11: low_half = L11;
      default: low_half = 0;
    endcase
  endfunction

endpackage
