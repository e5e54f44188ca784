`timescale 1ns / 1ps

module decoder_tb;

  logic [4:0] p;
  logic [2:0] st;
  logic [3:0] im, imb, qm, qmb;
  logic       ineg, qneg;
  logic [6:0] sk;

  decoder dut (.*);

  // CODE TABLE
  logic [3:0] want_im [32];
  logic [3:0] want_qm [32];
  logic       want_ineg [32];
  logic       want_qneg [32];
  bit         seen [32];

  string table_path;
  int    passed = 0;
  int    failed = 0;

  task automatic load_table();
    int    fd, fields, word, sign_i, mag_i, sign_q, mag_q, line_number;
    string line;

    if (!$value$plusargs("table=%s", table_path))
      table_path = "tests/cases/decoder.expected";
    fd = $fopen(table_path, "r");
    if (fd == 0)
      $fatal(1, "decoder: cannot open %s", table_path);

    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      fields = $sscanf(line, "%d %d %d %d %d", word, sign_i, mag_i, sign_q, mag_q);
      if (fields != 5 || word < 0 || word > 31 || seen[word])
        $fatal(1, "decoder: bad line %0d in %s: %s", line_number, table_path, line);
      seen[word]      = 1;
      want_ineg[word] = sign_i[0];
      want_im[word]   = mag_i[3:0];
      want_qneg[word] = sign_q[0];
      want_qm[word]   = mag_q[3:0];
    end
    $fclose(fd);

    foreach (seen[word])
      if (!seen[word])
        $fatal(1, "decoder: word %0d missing from %s", word, table_path);
  endtask

  // Thermometer lines, written out per code so that a shifted or reversed decode fails
  function automatic logic [6:0] want_sk(logic [2:0] code);
    case (code)
      3'd0: return 7'b0000000;
      3'd1: return 7'b0000001;
      3'd2: return 7'b0000011;
      3'd3: return 7'b0000111;
      3'd4: return 7'b0001111;
      3'd5: return 7'b0011111;
      3'd6: return 7'b0111111;
      3'd7: return 7'b1111111;
    endcase
  endfunction

  // SWEEP
  initial begin
    logic [1:0] quadrant;
    logic       sign_i, sign_q;
    bit         ok;

    load_table();

    for (int word = 0; word < 32; word++) begin
      p  = word[4:0];
      st = word[2:0];
      #1;
      quadrant = p[4:3];
      sign_i   = (quadrant == 2'd1) || (quadrant == 2'd2);
      sign_q   = (quadrant == 2'd2) || (quadrant == 2'd3);

      // Reduction XOR rather than $isunknown, which misreports concatenations in Icarus 13.
      ok = (^{im, imb, qm, qmb, ineg, qneg}) !== 1'bx
        && im == want_im[word] && qm == want_qm[word]
        && imb == ~want_im[word] && qmb == ~want_qm[word]
        && ineg == want_ineg[word] && qneg == want_qneg[word]
        && ineg == sign_i && qneg == sign_q
        && (^sk) !== 1'bx && sk == want_sk(st);

      if (ok) begin
        passed++;
      end else begin
        failed++;
        $display("decoder: word %0d st %0d got ineg=%b im=%b imb=%b qneg=%b qm=%b qmb=%b sk=%b, want ineg=%b im=%b qneg=%b qm=%b sk=%b",
                 word, st, ineg, im, imb, qneg, qm, qmb, sk,
                 want_ineg[word], want_im[word], want_qneg[word], want_qm[word], want_sk(st));
      end
    end

    $display("decoder: %0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed != 32)
      $fatal(1, "decoder: mismatches against %s", table_path);
    $finish;
  end

endmodule
