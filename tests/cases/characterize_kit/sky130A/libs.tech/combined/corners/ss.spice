* Stand-in corner file.
