* {{ cell }}: unit MIM capacitor array, rendered by belcell from mim_array.spice.j2
.subckt {{ cell }} {{ ports | join(' ') }}
{% for name, top in devices %}
X{{ name }} {{ top }} B {{ model }} w={{ width }} l={{ length }}
{% endfor %}
.ends {{ cell }}
