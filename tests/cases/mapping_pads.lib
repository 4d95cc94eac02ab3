/* The six pad cells with their pins and functions only, for the tests of the Yosys mapping check.
   The cells carry no timing, so a test that maps onto them runs without a characterised library. */
library (mapping_pads) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    pad_cell : true;
    pin (p2c) {
      direction : output;
      function : "pad";
    }
    pin (pad) {
      direction : input;
    }
  }
  cell (sg13g2_IOPadOut16mA) {
    pad_cell : true;
    pin (pad) {
      direction : output;
      function : "c2p";
    }
    pin (c2p) {
      direction : input;
    }
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pad_cell : true;
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "c2p_en'";
    }
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
  }
  cell (sg13g2_IOPadTriOut30mA) {
    pad_cell : true;
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "c2p_en'";
    }
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
  }
  cell (sg13g2_IOPadInOut16mA) {
    pad_cell : true;
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "c2p_en'";
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pad_cell : true;
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "c2p_en'";
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
  }
}
