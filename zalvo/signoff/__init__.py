"""Sign-off flows on the drawn layout: the kit's DRC and LVS decks, parasitic extraction."""
