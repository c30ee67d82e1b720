"""Views of a bank generated from the same description: LEF abstract (lef), and the others' views."""
