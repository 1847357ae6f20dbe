"""Two-port and transient measurements for cahow-front."""
