"""buckle-tx model, measurements and bench scripts."""
