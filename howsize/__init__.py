"""howsize"""

KIT = "ihp-sg13g2"
