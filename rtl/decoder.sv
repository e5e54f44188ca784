// Phase word to I/Q DAC magnitudes and signs, and skew trim code to its thermometer lines.
module decoder (
  input  logic [4:0] p,     // state k = 8q + r
  input  logic [2:0] st,    // filter skew trim, 4 nominal
  output logic [3:0] im,
  output logic [3:0] imb,
  output logic [3:0] qm,
  output logic [3:0] qmb,
  output logic       ineg,
  output logic       qneg,
  output logic [6:0] sk     // skew units, sk[n] on for st > n
);

  logic [1:0] quadrant;
  logic [2:0] step;
  logic [3:0] cosine, sine;

  assign quadrant = p[4:3];
  assign step     = p[2:0];

  // MAGNITUDES OUT OF 15
  always_comb begin
    case (step)
      3'd0: begin cosine = 4'd15; sine = 4'd0;  end
      3'd1: begin cosine = 4'd15; sine = 4'd3;  end
      3'd2: begin cosine = 4'd14; sine = 4'd6;  end
      3'd3: begin cosine = 4'd12; sine = 4'd8;  end
      3'd4: begin cosine = 4'd11; sine = 4'd11; end
      3'd5: begin cosine = 4'd8;  sine = 4'd12; end
      3'd6: begin cosine = 4'd6;  sine = 4'd14; end
      3'd7: begin cosine = 4'd3;  sine = 4'd15; end
    endcase
  end

  // QUADRANT ROTATION
  // Odd quadrants swap the two magnitudes. The signs follow the quadrant alone,
  // so a zero magnitude still carries the sign of its quadrant.
  assign im   = quadrant[0] ? sine : cosine;
  assign qm   = quadrant[0] ? cosine : sine;
  assign ineg = quadrant[1] ^ quadrant[0];
  assign qneg = quadrant[1];

  assign imb = ~im;
  assign qmb = ~qm;

  // SKEW THERMOMETER
  // The skew units are graded, so they are switched in order and never as binary weights.
  always_comb
    for (int unit = 0; unit < 7; unit++)
      sk[unit] = (st > unit);

endmodule
