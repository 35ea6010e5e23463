* {{ cell }}: converter input stage and timing currents, rendered by belcell from vfc_input.spice.j2
.subckt {{ cell }} {{ ports | join(' ') }}
{% for title, devices in groups %}

* {{ title }}
{% for d in devices %}
X{{ d.name }} {{ d.nodes }} {{ d.model }}{% if d.params %} {{ d.params }}{% endif %}

{% endfor %}
{% endfor %}
.ends {{ cell }}
