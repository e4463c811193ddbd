/* a cell with no library around it */
cell (gs_case_ff) {
  area : 29.03;
}
