* {{ title }}
* Zalvo test bench: the voltage sources below are ideal and belong to this bench only.
* corner {{ corner.name }} ({{ section }}), {{ "%.2f"|format(corner.vdd) }} V, {{ corner.temp }} C; view: {{ view }}
.lib "{{ models }}/cornerMOShv.lib" {{ section }}
.temp {{ corner.temp }}
* safe-operating-area checks of the PSP models on: the runner counts the warnings
.param SWSOA={{ 1 if soa else 0 }}
.param vdd={{ corner.vdd }}
.option klu
