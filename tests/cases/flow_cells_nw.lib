library (flow_cells) {
  leakage_power_unit : "1nW";
  default_cell_leakage_power : 0;
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60.0;
  }
  cell (sg13g2_dfrbpq_1) {
    area : 47.1744;
    cell_leakage_power : 550.0;
  }
  cell (sg13g2_decap_4) {
    area : 7.2576;
    cell_leakage_power : 395.59;
  }
  cell (sg13g2_fill_1) {
    area : 1.8144;
    cell_leakage_power : 0;
  }
}
