"""OSSRAC measurements: readers that turn a simulated waveform into a figure."""
