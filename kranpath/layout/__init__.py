"""Layout of the block from SG13_dev PCells."""
