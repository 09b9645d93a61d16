// model bench top: rf_model in both modes at the kept codes, then each side's eight codes, or with
// +band_points the transmit isolation across a band
module model_tb;

  logic tx_on, rx_on;
  logic [2:0] trim_tx, trim_rx;
  real vpump, freq;
  real loss_tx_db, loss_rx_db, isolation_db, return_loss_db;
  integer kept_tx, kept_rx, untrimmed, code, band_points, point;
  real band_low, band_high;

  rf_model rf (.*);

  // corner figures from the bench, as defparams
`ifdef CORNER_PARAMETERS
  `include "rf_model_parameters.svh"
`endif

  task automatic settle(input logic tx_side_on, rx_side_on, input integer tx_code, rx_code);
    tx_on = tx_side_on;
    rx_on = rx_side_on;
    trim_tx = tx_code[2:0];
    trim_rx = rx_code[2:0];
    #1;
  endtask

  initial begin
    kept_tx = 4;
    kept_rx = 4;
    untrimmed = 4;
    vpump = 4.80;
    freq = 2.45e9;
    band_points = 0;
    band_low = 2.40e9;
    band_high = 2.48e9;
    void'($value$plusargs("trim_tx=%d", kept_tx));
    void'($value$plusargs("trim_rx=%d", kept_rx));
    void'($value$plusargs("untrimmed=%d", untrimmed));
    void'($value$plusargs("vpump=%f", vpump));
    void'($value$plusargs("freq=%f", freq));
    void'($value$plusargs("band_points=%d", band_points));
    void'($value$plusargs("band_low=%f", band_low));
    void'($value$plusargs("band_high=%f", band_high));

    // transmit isolation at evenly spaced points, ends included
    if (band_points > 0) begin
      for (point = 0; point < band_points; point = point + 1) begin
        freq = band_points > 1 ? band_low + (band_high - band_low) * point / (band_points - 1)
                               : band_low;
        settle(1'b0, 1'b1, kept_tx, kept_rx);
        $display("band %.9e isolation_db %.6f", freq, isolation_db);
      end
      $finish(0);
    end

    // transmit and receive at the kept codes
    settle(1'b0, 1'b1, kept_tx, kept_rx);
    $display("mode tx loss_tx_db %.6f loss_rx_db %.6f isolation_db %.6f return_loss_db %.6f",
             loss_tx_db, loss_rx_db, isolation_db, return_loss_db);
    settle(1'b1, 1'b0, kept_tx, kept_rx);
    $display("mode rx loss_tx_db %.6f loss_rx_db %.6f isolation_db %.6f return_loss_db %.6f",
             loss_tx_db, loss_rx_db, isolation_db, return_loss_db);

    // each side's codes with the other side untrimmed, as the trim search runs them
    for (code = 0; code < 8; code = code + 1) begin
      settle(1'b0, 1'b1, code, untrimmed);
      $display("sweep tx %0d loss_db %.6f return_loss_db %.6f", code, loss_tx_db, return_loss_db);
    end
    for (code = 0; code < 8; code = code + 1) begin
      settle(1'b1, 1'b0, untrimmed, code);
      $display("sweep rx %0d loss_db %.6f return_loss_db %.6f", code, loss_rx_db, return_loss_db);
    end
    $finish(0);
  end

endmodule
