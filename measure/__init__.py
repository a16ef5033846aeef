"""Waveform measurements of the cold-start charge pump benches."""
