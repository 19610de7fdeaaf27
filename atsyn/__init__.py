"""Layout synthesis of IHP SG13G2 standard cells."""
