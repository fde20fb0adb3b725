physical welltap
