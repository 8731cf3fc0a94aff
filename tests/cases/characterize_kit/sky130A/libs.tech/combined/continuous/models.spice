* Stand-in model file.
