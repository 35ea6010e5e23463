* {{ cell }}: 1:8 common-centroid PNP array, rendered by belcell from pnp_cc8.spice.j2
.subckt {{ cell }} {{ ports | join(' ') }}
{% for name, emitter in devices %}
X{{ name }} C B {{ emitter }} {{ model }}
{% endfor %}
.ends {{ cell }}
