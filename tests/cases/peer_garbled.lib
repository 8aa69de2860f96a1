library (peer_garbled) {
  cell (INVx1_ASAP7_75t_R) {
    area 0.04374;
  }
}
