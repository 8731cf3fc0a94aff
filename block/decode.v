// Write decode of the 4x4 latch array, hand-mapped onto jv_nand2_1 and jv_inv_1.
module jv_decode (
  input  [1:0]  row,
  input  [1:0]  column,
  input         write,
  output [15:0] gate                // gate[4 * row + column]
);

  wire [1:0] row_n, column_n;
  wire [3:0] row_select, column_select, row_write;

  // ADDRESS COMPLEMENTS
  genvar i, j;
  generate
    for (i = 0; i < 2; i = i + 1) begin : complement
      (* keep *) jv_inv_1 row_inv (.A(row[i]), .Y(row_n[i]));
      (* keep *) jv_inv_1 column_inv (.A(column[i]), .Y(column_n[i]));
    end
  endgenerate

  // ROW AND COLUMN SELECTS
  generate
    for (i = 0; i < 4; i = i + 1) begin : select
      wire row_select_n, column_select_n, row_write_n;
      (* keep *) jv_nand2_1 row_nand (.A(i & 1 ? row[0] : row_n[0]), .B(i & 2 ? row[1] : row_n[1]), .Y(row_select_n));
      (* keep *) jv_inv_1 row_buffer (.A(row_select_n), .Y(row_select[i]));
      (* keep *) jv_nand2_1 column_nand (.A(i & 1 ? column[0] : column_n[0]), .B(i & 2 ? column[1] : column_n[1]), .Y(column_select_n));
      (* keep *) jv_inv_1 column_buffer (.A(column_select_n), .Y(column_select[i]));
      (* keep *) jv_nand2_1 write_nand (.A(row_select[i]), .B(write), .Y(row_write_n));
      (* keep *) jv_inv_1 write_buffer (.A(row_write_n), .Y(row_write[i]));
    end
  endgenerate

  // GATE LINES
  generate
    for (i = 0; i < 4; i = i + 1) begin : gate_row
      for (j = 0; j < 4; j = j + 1) begin : gate_column
        wire gate_n;
        (* keep *) jv_nand2_1 gate_nand (.A(row_write[i]), .B(column_select[j]), .Y(gate_n));
        (* keep *) jv_inv_1 gate_buffer (.A(gate_n), .Y(gate[4 * i + j]));
      end
    end
  endgenerate

endmodule
