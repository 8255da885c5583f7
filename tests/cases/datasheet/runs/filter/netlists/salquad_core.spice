* salquad_core, extracted by Magic
