`timescale 1ns/1fs

module ref_source (
  input  logic ready,
  input  logic pause,
  input  real  period_s,
  input  real  jitter_s,
  input  int   seed,
  output logic refin
);

  int  state;
  int  k;
  real t_edge;

  function real jitter_ns();
    return jitter_s * 1.0e9 * $dist_normal(state, 0, 1000000) / 1.0e6;
  endfunction

  // edges at k T and k T + T/2, each with its own seeded jitter, so the
  // jitter does not accumulate
  initial begin
    refin = 1'b0;
    wait (ready);
    state = seed;
    for (k = 1; ; k++) begin
      // a paused reference resumes on its own grid
      if (pause) begin
        wait (!pause);
        k = int'($floor($realtime / (period_s * 1.0e9))) + 1;
      end
      t_edge = k * period_s * 1.0e9 + jitter_ns();
      #(t_edge > $realtime ? t_edge - $realtime : 0.0) refin = 1'b1;
      t_edge = (k + 0.5) * period_s * 1.0e9 + jitter_ns();
      #(t_edge > $realtime ? t_edge - $realtime : 0.0) refin = 1'b0;
    end
  end

endmodule
