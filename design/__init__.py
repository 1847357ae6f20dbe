"""Source-point selection for cahow-front."""
