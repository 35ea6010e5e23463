* {{ cell }}: reference pair, rendered by belcell from refpair.spice.j2
.subckt {{ cell }} {{ ports | join(' ') }}
{% for title, devices in groups %}

* {{ title }}
{% for d in devices %}
X{{ d.name }} {{ d.nodes }} {{ d.model }}{% if d.params %} {{ d.params }}{% endif %}

{% endfor %}
{% endfor %}
.ends {{ cell }}
