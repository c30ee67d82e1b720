"""Layout views of Zalvo cells, drawn with klayout.db from the typed description and the kit's rules."""
