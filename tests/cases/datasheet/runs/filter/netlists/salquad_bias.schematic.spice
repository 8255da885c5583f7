* salquad_bias
