`timescale 1ns/1ps

`include "model/sram16x16_tt.svh"

module sram16x16_model #(
  // supply
  parameter real VDD_V = `SRAM16X16_VDD_V,
  parameter real TAU_WAKE_NS = `SRAM16X16_TAU_WAKE_NS,
  parameter real T_HEADER_NS = `SRAM16X16_T_HEADER_NS,
  parameter real TAU_SLEEP_NS = `SRAM16X16_TAU_SLEEP_NS,
  parameter real VDDP_SLEEP_V = `SRAM16X16_VDDP_SLEEP_V,

  // decoder and replica row
  parameter real T_CLK_WL_NS = `SRAM16X16_T_CLK_WL_NS,
  parameter real T_CLK_RWL_NS = `SRAM16X16_T_CLK_RWL_NS,

  // bitline and replica bitline
  parameter real T_WL_ON_NS = `SRAM16X16_T_WL_ON_NS,
  parameter real I_CELL_UA = `SRAM16X16_I_CELL_UA,
  parameter real C_BL_FF = `SRAM16X16_C_BL_FF,
  parameter real T_RWL_ON_NS = `SRAM16X16_T_RWL_ON_NS,
  parameter real I_RBL_UA = `SRAM16X16_I_RBL_UA,
  parameter real C_RBL_FF = `SRAM16X16_C_RBL_FF,
  parameter real V_TRIP_V = `SRAM16X16_V_TRIP_V,
  parameter real T_TRIP_SAE_NS = `SRAM16X16_T_TRIP_SAE_NS,

  // sense amplifier and output latch
  parameter real T_SA_NS = `SRAM16X16_T_SA_NS,
  parameter real TAU_SA_NS = `SRAM16X16_TAU_SA_NS,
  parameter real V_SWING_V = `SRAM16X16_V_SWING_V,
  parameter real V_OFFSET_V = `SRAM16X16_V_OFFSET_V,
  parameter real T_SAE_QLE_NS = `SRAM16X16_T_SAE_QLE_NS,
  parameter real T_QLE_OPEN_NS = `SRAM16X16_T_QLE_OPEN_NS,
  parameter real T_SO_Q_NS = `SRAM16X16_T_SO_Q_NS,
  parameter real T_QLE_Q_NS = `SRAM16X16_T_QLE_Q_NS,

  // write assist
  parameter real V_BOOST_V = `SRAM16X16_V_BOOST_V,
  parameter real V_FLIP_V = `SRAM16X16_V_FLIP_V,
  parameter real T_CLK_FLIP_NS = `SRAM16X16_T_CLK_FLIP_NS,
  parameter real T_CLK_BOOST_NS = `SRAM16X16_T_CLK_BOOST_NS,
  parameter real T_WRITE_WL_OFF_NS = `SRAM16X16_T_WRITE_WL_OFF_NS,

  // internal end of a cycle, precharge back on
  parameter real T_READ_END_NS = `SRAM16X16_T_READ_END_NS,
  parameter real T_WRITE_END_NS = `SRAM16X16_T_WRITE_END_NS,

  // array rail and supply current of each mode, no cycle running
  parameter real VSSA_RET_V = `SRAM16X16_VSSA_RET_V,
  parameter real I_ACTIVE_IDLE_UA = `SRAM16X16_I_ACTIVE_IDLE_UA,
  parameter real I_STANDBY_UA = `SRAM16X16_I_STANDBY_UA,
  parameter real I_LIGHT_SLEEP_UA = `SRAM16X16_I_LIGHT_SLEEP_UA,
  parameter real I_RETENTION_UA = `SRAM16X16_I_RETENTION_UA
) (
  input  logic CLK, CS, WE,
  input  logic [3:0] A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic SLEEP, ISO, RET
);

  localparam real VDDP_GOOD_FRACTION = 0.9;

  logic [15:0] array [0:15];

  // periphery supply behind the header
  // VDDP is evaluated from the last SLEEP change, so the model schedules no events of its own.
  real vddp;
  real vddp_start;
  realtime t_supply;
  logic header_on;

  function automatic real vddp_at(input realtime t);
    real elapsed;
    elapsed = t - t_supply;
    if (header_on) begin
      if (elapsed < T_HEADER_NS)
        return vddp_start;
      return VDD_V - (VDD_V - vddp_start) * $exp(-(elapsed - T_HEADER_NS) / TAU_WAKE_NS);
    end
    return VDDP_SLEEP_V + (vddp_start - VDDP_SLEEP_V) * $exp(-elapsed / TAU_SLEEP_NS);
  endfunction

  initial begin
    vddp_start = 0.0;
    t_supply = 0;
    header_on = 1'b1;
    vddp = 0.0;
  end

  always @(SLEEP) begin
    vddp_start = vddp_at($realtime);
    t_supply = $realtime;
    header_on = (SLEEP !== 1'b1);
    vddp = vddp_start;
  end

  // array rail and idle supply current
  // The footers follow FEN = NAND(SLEEP, RET) and VSSA is taken at its settled level at once,
  // although the rail takes microseconds to seconds to charge. NaN stands for a level that the
  // controls leave undefined.
  localparam real UNDEFINED = 0.0 / 0.0;

  function automatic real rail_level(input logic sleep, input logic ret);
    if (sleep === 1'b0 || ret === 1'b0)
      return 0.0;
    if (sleep === 1'b1 && ret === 1'b1)
      return VSSA_RET_V;
    return UNDEFINED;
  endfunction

  function automatic real supply_current(input logic sleep, input logic iso, input logic ret);
    if (sleep === 1'b0 && iso === 1'b0)
      return I_ACTIVE_IDLE_UA;
    if (sleep === 1'b0 && iso === 1'b1)
      return I_STANDBY_UA;
    if (sleep === 1'b1 && iso === 1'b1 && ret === 1'b0)
      return I_LIGHT_SLEEP_UA;
    if (sleep === 1'b1 && iso === 1'b1 && ret === 1'b1)
      return I_RETENTION_UA;
    return UNDEFINED;
  endfunction

  real vssa, i_vdd_ua;
  wire retention = SLEEP & RET;

  assign vssa = rail_level(SLEEP, RET);
  assign i_vdd_ua = supply_current(SLEEP, ISO, RET);

  // read path
  real t_sae_ns, split_v, t_so_ns, t_qle_ns, t_q_ns;

  function automatic real sense_time(input real vp);
    return T_CLK_RWL_NS + T_RWL_ON_NS + C_RBL_FF * (vp - V_TRIP_V) / I_RBL_UA + T_TRIP_SAE_NS;
  endfunction

  function automatic real bitline_split(input real t_sae);
    return I_CELL_UA * (t_sae - T_CLK_WL_NS - T_WL_ON_NS) / C_BL_FF;
  endfunction

  function automatic real resolve_time(input real split);
    if (split >= V_SWING_V)
      return T_SA_NS;
    return T_SA_NS + TAU_SA_NS * $ln(V_SWING_V / split);
  endfunction

  // boosted low level of the 0-side bitline, which the plate's swing sets in proportion to VDDP
  real v_boost;

  function automatic real boost_level(input real vp);
    return V_BOOST_V * vp / VDD_V;
  endfunction

  // cycle bookkeeping
  integer cycle;
  integer corrupted;
  realtime t_end;
  logic in_write;
  logic [3:0] cycle_address;

  initial begin
    cycle = 0;
    corrupted = -1;
    t_end = 0;
    in_write = 1'b0;
    Q = 'x;
  end

  function automatic logic in_flight();
    return $realtime < t_end;
  endfunction

  task automatic spoil(input logic write, input logic [3:0] address);
    if (write) begin
      if ($isunknown(address))
        for (int word = 0; word < 16; word++) array[word] = 'x;
      else
        array[address] = 'x;
    end else begin
      Q = 'x;
    end
  endtask

  task automatic read_cycle(input integer id, input logic [3:0] address, input real vp);
    real split, t_sae, t_so, t_qle, t_q;
    logic good;

    good = (vp >= VDDP_GOOD_FRACTION * VDD_V) && !$isunknown(address);
    t_sae = sense_time(vp);
    split = bitline_split(t_sae);
    good = good && (split > V_OFFSET_V);
    t_so = good ? t_sae + resolve_time(split) : t_sae;
    t_qle = t_sae + T_SAE_QLE_NS;
    good = good && (t_so <= t_qle + T_QLE_OPEN_NS);
    t_q = t_so + T_SO_Q_NS;
    if (t_qle + T_QLE_Q_NS > t_q)
      t_q = t_qle + T_QLE_Q_NS;

    t_sae_ns = t_sae;
    split_v = split;
    t_so_ns = t_so;
    t_qle_ns = t_qle;
    t_q_ns = t_q;

    #(t_q);
    if (corrupted == id)
      return;
    Q = good ? array[address] : 'x;
  endtask

  task automatic write_cycle(input integer id, input logic [3:0] address, input logic [15:0] data,
                             input real vp);
    logic good;
    real t_flip;

    good = vp >= VDDP_GOOD_FRACTION * VDD_V;

    // The driver grounds the bitline before the wordline rises, so a flip level above 0 V needs no
    // boost. Either way the cell is lost unless it has flipped before its wordline falls.
    #(T_CLK_BOOST_NS);
    v_boost = boost_level(vddp_at($realtime));
    if (V_FLIP_V > 0.0)
      t_flip = T_CLK_FLIP_NS;
    else begin
      t_flip = T_CLK_BOOST_NS;
      good = good && (v_boost <= V_FLIP_V);
    end
    good = good && (t_flip < T_WRITE_WL_OFF_NS);

    #(T_WRITE_END_NS - T_CLK_BOOST_NS);
    if (corrupted == id)
      return;
    if ($isunknown(address))
      for (int word = 0; word < 16; word++) array[word] = 'x;
    else
      array[address] = good ? data : 'x;
  endtask

  // input registers and cycle count, as in the control block
  logic [3:0] address_q;
  logic [15:0] data_q;
  logic write_q;
  logic [7:0] cycle_q = '0;

  always_ff @(posedge CLK or posedge ISO) begin
    if (ISO) begin
      write_q <= 1'b0;
    end else if (CS) begin
      address_q <= A;
      write_q <= WE;
      data_q <= D;
      cycle_q <= cycle_q + 1'b1;
    end
  end

  // timed cycle, from the registers just loaded
  always @(cycle_q) begin
    vddp = vddp_at($realtime);
    if (in_flight()) begin
      corrupted = cycle;
      spoil(in_write, cycle_address);
    end
    cycle = cycle + 1;
    cycle_address = address_q;
    in_write = (write_q !== 1'b0);
    t_end = $realtime + (in_write ? T_WRITE_END_NS : T_READ_END_NS);
    if ($isunknown(write_q) || ISO !== 1'b0) begin
      corrupted = cycle;
      spoil(1'b0, address_q);
      if (write_q !== 1'b0)
        spoil(1'b1, address_q);
    end else if (write_q) begin
      fork
        write_cycle(cycle, address_q, data_q, vddp);
      join_none
    end else begin
      fork
        read_cycle(cycle, address_q, vddp);
      join_none
    end
  end

  // an unknown CS, or ISO at an edge, may or may not start a cycle of either kind
  always @(posedge CLK) begin
    if ((ISO !== 1'b1 && $isunknown(CS)) || (CS !== 1'b0 && $isunknown(ISO))) begin
      spoil(1'b0, A);
      if (WE !== 1'b0)
        spoil(1'b1, A);
    end
  end

  // power-down
  // ISO resets the control block, so a cycle still in flight is cut short and lost.
  always @(posedge ISO) begin
    if (in_flight()) begin
      corrupted = cycle;
      spoil(in_write, cycle_address);
      t_end = $realtime;
    end
  end

  // SLEEP with the wordline clamps off lets the wordlines float up as VDDP falls.
  always @(SLEEP or ISO) begin
    if (SLEEP === 1'b1 && ISO !== 1'b1) begin
      for (int word = 0; word < 16; word++) array[word] = 'x;
      Q = 'x;
      if (in_flight()) begin
        corrupted = cycle;
        t_end = $realtime;
      end
    end
  end

endmodule
