/* Test input: a library header without any threshold. */
library (plain) {
  delay_model : table_lookup;
  nom_temperature : 25;
  cell (x) {
  }
}
