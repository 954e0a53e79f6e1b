"""dewtap transmitter lane: channel, measurement and model."""
