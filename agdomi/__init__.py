"""agdomi: SKY130 cells for a diode-partitioned domino tag comparator."""
