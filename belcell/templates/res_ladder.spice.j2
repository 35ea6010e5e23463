* {{ cell }}: resistor ladder with dummy ends, rendered by belcell from res_ladder.spice.j2
.subckt {{ cell }} {{ ports | join(' ') }}
{% for name, first, second in devices %}
X{{ name }} {{ first }} {{ second }} VSS {{ model }} l={{ length }}
{% endfor %}
.ends {{ cell }}
