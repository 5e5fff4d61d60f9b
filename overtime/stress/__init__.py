"""Step 2 of the ageing flow: degradation models (architecture section 4). The coefficients of every model are
assumed and not calibrated to sky130."""
