// Real-number model of the mainboost converter, one cycle per rising clock edge.
// Each cycle takes t1 from the trim code and t2 from the latched code at the present VOUT,
// ramps the inductor to its peak through RESR and N0, and hands the energy to C_DD less the
// power stage's losses. VIN then recovers on C_IN through the electrode until the next edge,
// and UP tells the search logic whether current was still flowing when P0 turned off.
`timescale 1ns / 1ps

module mainboost_model #(
    parameter string PARAMETERS = "model_parameters.txt"
) (
    input  logic       clk,
    input  logic [3:0] t1_code,
    input  logic [5:0] t2_code,
    input  real        vep,
    input  real        relec,
    input  real        lind,
    input  real        resr,
    input  real        cin,
    input  real        cdd,
    input  real        fclk,
    input  real        vin_start,
    input  real        vout_start,
    output logic       ready,
    output logic       up,
    // the last cycle, energies from one edge to the next
    output real        vin,
    output real        vout,
    output real        t1,
    output real        t2,
    output real        i_peak,
    output real        i_off,
    output real        e_electrode,
    output real        e_out,
    output real        e_control
);

  // block parameters
  real t1_table[16];
  real t2_table[2][64];
  real t2_supply[2];
  real r_n0, r_p0, i_n0_leak, i_p0_leak, v_n0_diode, v_p0_diode;
  real e_turnoff, q_turnoff, substrate_share, p_control;

  initial begin
    string key;
    string file;
    integer fd;
    integer count;
    real value;

    if (!$value$plusargs("params=%s", file)) file = PARAMETERS;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "cannot open %s", file);
    count = 0;
    while ($fscanf(fd, "%s", key) == 1) begin
      count++;
      case (key)
        "t1":          for (int code = 0; code < 16; code++)
                         if ($fscanf(fd, "%e", t1_table[code]) != 1) $fatal(1, "short t1 table in %s", file);
        "t2_0":        for (int code = 0; code < 64; code++)
                         if ($fscanf(fd, "%e", t2_table[0][code]) != 1) $fatal(1, "short t2_0 table in %s", file);
        "t2_1":        for (int code = 0; code < 64; code++)
                         if ($fscanf(fd, "%e", t2_table[1][code]) != 1) $fatal(1, "short t2_1 table in %s", file);
        default: begin
          if ($fscanf(fd, "%e", value) != 1) $fatal(1, "no value for %s", key);
          case (key)
            "t2_supply_0":     t2_supply[0] = value;
            "t2_supply_1":     t2_supply[1] = value;
            "r_n0":            r_n0 = value;
            "r_p0":            r_p0 = value;
            "i_n0_leak":       i_n0_leak = value;
            "i_p0_leak":       i_p0_leak = value;
            "v_n0_diode":      v_n0_diode = value;
            "v_p0_diode":      v_p0_diode = value;
            "e_turnoff":       e_turnoff = value;
            "q_turnoff":       q_turnoff = value;
            "substrate_share": substrate_share = value;
            "p_control":       p_control = value;
            default:           $fatal(1, "unknown parameter %s", key);
          endcase
        end
      endcase
    end
    $fclose(fd);
    if (count != 15) $fatal(1, "%0d parameters in %s, not 15", count, file);
  end

  // t2 scales as 1/VOUT, so the two tables are interpolated in 1/VOUT
  function automatic real t2_at(int code, real supply);
    real weight;
    weight = (1.0 / supply - 1.0 / t2_supply[0]) / (1.0 / t2_supply[1] - 1.0 / t2_supply[0]);
    return t2_table[0][code] + weight * (t2_table[1][code] - t2_table[0][code]);
  endfunction

  real period, r_charge, r_discharge, v_discharge, i_on, t_tail, q_tail;
  real q_in, loss_esr, loss_n0, loss_p0, loss_diode, loss_switch;
  real alpha, omega, vin_t1, vin_drawn, tau, decay, vin_next;

  logic started = 0;

  initial begin
    ready = 0;
    up = 0;
  end

  always @(posedge clk) begin
    if (!started) begin
      vin = vin_start;
      vout = vout_start;
      started = 1;
    end
    period = 1.0 / fclk;

    // timing
    t1 = t1_table[t1_code];
    t2 = t2_at(int'(t2_code), vout);

    // N0 conducts, and C_IN rings into L through RESR and N0
    // C_IN gives up about 7% of its voltage in t1 at the main point, so VIN is not taken as constant.
    r_charge = resr + r_n0;
    alpha = r_charge / (2 * lind);
    omega = $sqrt(1 / (lind * cin) - alpha * alpha);
    i_peak = vin / (omega * lind) * $exp(-alpha * t1) * $sin(omega * t1);
    vin_t1 = vin - i_peak * t1 / (2 * cin);

    // N0 turns off and the inductor charges LX to VOUT
    i_on = $sqrt(i_peak * i_peak > 2 * e_turnoff / lind ? i_peak * i_peak - 2 * e_turnoff / lind : 0);

    // P0 conducts
    r_discharge = resr + r_p0;
    v_discharge = vout - vin_t1;
    i_off = (i_on + v_discharge / r_discharge) * $exp(-r_discharge * t2 / lind) - v_discharge / r_discharge;

    // P0 turns off
    // Forward current finishes through P0's body diode, and part of that charge goes to the
    // substrate. Reverse current returns to VIN through N0's body diode.
    if (i_off > 0) begin
      t_tail = lind * i_off / (vout + v_p0_diode - vin_t1);
      q_tail = i_off * t_tail / 2;
      loss_diode = (v_p0_diode + substrate_share * vout) * q_tail;
    end else begin
      t_tail = lind * -i_off / (vin_t1 + v_n0_diode);
      q_tail = i_off * t_tail / 2;
      loss_diode = v_n0_diode * -q_tail;
    end

    // charge from VIN
    q_in = i_peak * t1 / 2 + (i_on + i_off) * t2 / 2 + q_tail + (i_n0_leak - i_p0_leak) * period;

    // losses
    loss_esr = resr * (i_peak * i_peak * t1 + (i_on * i_on + i_on * i_off + i_off * i_off) * t2) / 3;
    loss_n0 = r_n0 * i_peak * i_peak * t1 / 3 + vin_t1 * i_n0_leak * period;
    loss_p0 = r_p0 * (i_on * i_on + i_on * i_off + i_off * i_off) * t2 / 3
        + (vout - vin_t1) * i_p0_leak * period;
    loss_switch = e_turnoff - vin_t1 * q_turnoff;

    // energy into C_DD, from what C_IN gave up
    e_out = q_in * (vin - q_in / (2 * cin)) - loss_esr - loss_n0 - loss_p0 - loss_diode - loss_switch;
    e_control = p_control * period;

    // VIN recovers through the electrode
    vin_drawn = vin - q_in / cin;
    tau = relec * cin;
    decay = $exp(-period / tau);
    vin_next = vep - (vep - vin_drawn) * decay;
    e_electrode = vep * cin * (vin_next - vin_drawn)
        - (vep - vin_drawn) * (vep - vin_drawn) / relec * tau / 2 * (1 - decay * decay);

    up = i_off > 0;
    vin = vin_next;
    vout = $sqrt(vout * vout + 2 * e_out / cdd);
  end

  // READY a few us after the edge, as the sequencer gives it
  always @(posedge clk) begin
    #5000 ready = 1;
    #1000 ready = 0;
  end

endmodule
