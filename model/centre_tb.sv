`timescale 1ns/1fs

module centre_tb;

  logic clock_run = 1'b1;
  logic drv_en = 1'b1;
  logic clk_i;
  real  stop_s = 25e-9;
  real  periods = 9;
  string out;
  int   file;

  circulator ring (.*);

  initial begin
    if (!$value$plusargs("out=%s", out))
      $fatal(1, "centre_tb: no +out=FILE");
    void'($value$plusargs("stop=%f", stop_s));
    void'($value$plusargs("periods=%f", periods));
    file = $fopen(out, "w");
    if (file == 0)
      $fatal(1, "centre_tb: cannot write %s", out);
    $fdisplay(file, "time emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n");
  end

  // the last modulation periods, every step
  always @(ring.steps)
    if (ring.steps > 0) begin
      if (ring.t > stop_s - periods * ring.tm - ring.h / 2)
        $fdisplay(file, "%.12e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", ring.t, ring.emf_p, ring.emf_n, ring.v[0],
                  ring.v[1], ring.v[2], ring.v[3], ring.v[4], ring.v[5]);
      if (ring.t > stop_s - ring.h / 2) begin
        $fclose(file);
        $finish;
      end
    end

endmodule
