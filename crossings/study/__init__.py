# Mixed-threshold study
