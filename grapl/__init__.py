"""Standard cells for SKY130 at a 0.5 V rail."""
