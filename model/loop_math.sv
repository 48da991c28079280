// =============================================================================
// loop_math.sv                Filter state update and table look-up
// =============================================================================

`timescale 1fs / 1fs

package loop_math;

  typedef real matrix5 [5][5];
  typedef real vector4 [4];

  // ---------------------------------------------------------------------------
  // Matrix exponential
  // ---------------------------------------------------------------------------

  function automatic matrix5 multiply(input matrix5 a, input matrix5 b);
    matrix5 product;
    for (int i = 0; i < 5; i++)
      for (int j = 0; j < 5; j++) begin
        product[i][j] = 0.0;
        for (int k = 0; k < 5; k++) product[i][j] += a[i][k] * b[k][j];
      end
    return product;
  endfunction

  // Scaling and squaring with a 12-term Taylor series. The norm is brought
  // below 0.5 first, where the series error is far under double precision.
  function automatic matrix5 expm(input matrix5 m);
    matrix5 scaled, term, sum;
    real    norm;
    int     squarings;

    norm = 0.0;
    for (int i = 0; i < 5; i++) begin
      real row = 0.0;
      for (int j = 0; j < 5; j++) row += (m[i][j] < 0.0) ? -m[i][j] : m[i][j];
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm > 0.5) begin
      norm = norm / 2.0;
      squarings++;
    end

    for (int i = 0; i < 5; i++)
      for (int j = 0; j < 5; j++) begin
        scaled[i][j] = m[i][j] / real'(64'(1) << squarings);
        sum[i][j]    = (i == j) ? 1.0 : 0.0;
        term[i][j]   = sum[i][j];
      end
    for (int n = 1; n <= 12; n++) begin
      term = multiply(term, scaled);
      for (int i = 0; i < 5; i++)
        for (int j = 0; j < 5; j++) begin
          term[i][j] = term[i][j] / n;
          sum[i][j] += term[i][j];
        end
    end
    for (int n = 0; n < squarings; n++) sum = multiply(sum, sum);
    return sum;
  endfunction

  // ---------------------------------------------------------------------------
  // Five-element filter and the vco's tuning lag
  // ---------------------------------------------------------------------------

  // State x = (v_zero, v_in, v_ctrl, v_tune): C1, C2 and C3, and vctrl seen
  // through the vco's tuning pole. The pump current enters node in; with
  // preset, the filter's driver ties zero to vcal through 1 / g_preset, and
  // vctrl follows through R1 and R3. The constant inputs ride in
  // the fifth column, so one exponential of the augmented matrix gives the
  // exact state after dt.
  function automatic vector4 loop_step(input vector4 x, input real dt, input real current,
                                       input real c1, input real r1, input real c2,
                                       input real r3, input real c3,
                                       input real g_preset, input real vcal,
                                       input real pole);
    matrix5 m, e;
    vector4 next;
    real    g1, g3, rate;

    g1 = 1.0 / r1;
    g3 = 1.0 / r3;
    rate = 2.0 * 3.14159265358979323846 * pole;
    for (int i = 0; i < 5; i++)
      for (int j = 0; j < 5; j++) m[i][j] = 0.0;

    // C1 dv_zero/dt = g1 (v_in - v_zero) + g_preset (vcal - v_zero)
    m[0][0] = -(g1 + g_preset) / c1;
    m[0][1] =  g1 / c1;
    m[0][4] =  g_preset * vcal / c1;

    // C2 dv_in/dt = I - g1 (v_in - v_zero) - g3 (v_in - v_ctrl)
    m[1][0] =  g1 / c2;
    m[1][1] = -(g1 + g3) / c2;
    m[1][2] =  g3 / c2;
    m[1][4] =  current / c2;

    // C3 dv_ctrl/dt = g3 (v_in - v_ctrl)
    m[2][1] =  g3 / c3;
    m[2][2] = -g3 / c3;

    // dv_tune/dt = 2 pi f_pole (v_ctrl - v_tune)
    m[3][2] =  rate;
    m[3][3] = -rate;

    for (int i = 0; i < 5; i++)
      for (int j = 0; j < 5; j++) m[i][j] = m[i][j] * dt;
    e = expm(m);
    for (int i = 0; i < 4; i++)
      next[i] = e[i][0] * x[0] + e[i][1] * x[1] + e[i][2] * x[2] + e[i][3] * x[3] + e[i][4];
    return next;
  endfunction

  // ---------------------------------------------------------------------------
  // Piecewise-linear look-up
  // ---------------------------------------------------------------------------

  // Beyond the ends the end segment is extended.
  function automatic real interpolate(input real xs [16], input real ys [16], input int points,
                                      input real x);
    int k;
    k = 0;
    while (k < points - 2 && x > xs[k + 1]) k++;
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k]);
  endfunction

endpackage
