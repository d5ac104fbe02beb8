"""suksleep: measurement and model code of the 64 x 4-bit SRAM macro."""
