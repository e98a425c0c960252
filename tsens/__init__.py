# -----------------------------------------------------------------------------
# tsens  measurement, trim and readout for the temperature sensor
# -----------------------------------------------------------------------------
"""Product code of the tsens temperature sensor macro."""
